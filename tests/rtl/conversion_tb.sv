// Self-checking Icarus test of the conversion control around an ideal charge-balance loop.
`timescale 1ns / 1ps

module conversion_tb;

    localparam int PERIOD = 3906;      // 256 kHz
    localparam int PHI_CYCLES = 128;   // 2 kHz

    logic        clk = 1'b0;
    logic        phi = 1'b0;
    logic        rst_n = 1'b0;
    logic        range_select = 1'b0;
    logic [2:0]  nsel = 3'd0;
    logic        below = 1'b0;
    wire         reset_int, up, dn, rng, done;
    wire  [13:0] count;

    conversion dut (.*);

    // STIMULUS STATE
    // Charge is in units of 100 nA x T0 and counted in the capacitor frame. A packet of the 10 nA range is 0.1.
    localparam real SWING = 51.0;          // C_int at 1 V on 20 pF
    localparam real RESET_DECAY = 0.9048;  // exp(-10 ns / 100 ns), reset switch on 20 pF
    real amplitude = 0.0;
    real phase_deg = 0.0;
    real offset = 0.0;       // comparator offset in charge units
    real charge = 0.0;
    real packet = 1.0;       // packet of the range in the last window
    real ideal = 0.0;
    real worst_residue = 0.0;
    real corrected = 0.0;
    int  cycle = 0;
    int  phi_origin = 0;
    int  window_open = -1;
    int  window_close = -1;
    int  failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    function automatic real input_charge(int index);
        real angle;
        angle = 2.0 * 3.14159265358979 * ((index - phi_origin) + 0.5) / PHI_CYCLES
                + phase_deg * 3.14159265358979 / 180.0;
        return amplitude * $sin(angle);
    endfunction

    // LOOP MODEL
    // The cycle that ends at this edge ran with the phi, steering and range of its start. The integrator
    // output clips at SWING, and the reset switch discharges C_int with its own time constant.
    logic phi_cycle, up_cycle, dn_cycle, rng_cycle;
    always @(posedge clk) begin
        real sign, step, feedback;
        sign = phi_cycle ? 1.0 : -1.0;
        feedback = rng_cycle ? 0.1 : 1.0;
        step = input_charge(cycle) * sign;
        if (up_cycle) step = step + sign * feedback;
        if (dn_cycle) step = step - sign * feedback;
        if (!reset_int) charge = charge + step;
        if (charge > SWING) charge = SWING;
        if (charge < -SWING) charge = -SWING;
        cycle = cycle + 1;
        if ((cycle - phi_origin) % PHI_CYCLES == 0) phi <= #20 1'b1;
        if ((cycle - phi_origin) % PHI_CYCLES == PHI_CYCLES / 2) phi <= #20 1'b0;
        #100;
        phi_cycle = phi;
        up_cycle = up;
        dn_cycle = dn;
        rng_cycle = rng;
        if (!reset_int && (up === dn)) begin
            $display("FAIL cycle %0d: up and dn both %b", cycle, up);
            failures++;
        end
        if (!reset_int && (charge > worst_residue)) worst_residue = charge;
        if (!reset_int && (-charge > worst_residue)) worst_residue = -charge;
    end

    always @(negedge clk) below <= (charge * (phi ? 1.0 : -1.0) + offset) > 0.0;

    // RESET HOLD
    realtime released_at = 0;
    realtime reset_held = 0;
    always @(posedge rst_n) released_at = $realtime;
    always @(negedge reset_int) reset_held = $realtime - released_at;

    // RESET SWITCH
    // Closed while reset_int is asserted or rst_n is low.
    always begin
        wait (reset_int === 1'b1 || rst_n === 1'b0);
        #10;
        if (reset_int === 1'b1 || rst_n === 1'b0) charge = charge * RESET_DECAY;
    end

    // WINDOW WATCH
    // Sampled after each edge, so the state and cycle have settled.
    real charge_at [0:131071];
    always @(posedge clk) begin
        #50;
        charge_at[cycle] = charge;
        if (dut.state == dut.WINDOW && window_open < 0) window_open = cycle - 1;
        if (done && window_close < 0) window_close = cycle;
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // CONVERSION RUN
    task automatic start(input real amp, input real phase, input real comparator_offset,
                         input logic [2:0] select, input logic range_bit, input int release_cycle);
        amplitude = amp;
        phase_deg = phase;
        offset = comparator_offset;
        nsel = select;
        range_select = range_bit;
        rst_n = 1'b0;
        window_open = -1;
        window_close = -1;
        worst_residue = 0.0;
        repeat (3) @(posedge clk);
        phi_origin = cycle - release_cycle;
        phi = ((cycle - phi_origin) % PHI_CYCLES) < PHI_CYCLES / 2;
        #300 rst_n = 1'b1;
    endtask

    // Ideal and residue-corrected counts of the last window, in packets of the range it ran on.
    task automatic finish(output int result);
        wait (done === 1'b1);
        @(posedge clk);
        result = $signed(count);
        packet = rng ? 0.1 : 1.0;
        ideal = 0.0;
        corrected = 0.0;
        if (window_open < 0) begin
            check(1'b0, "no window opened after the last restart");
        end else begin
            for (int index = window_open; index < window_close; index++)
                ideal += input_charge(index) * (((index - phi_origin) % PHI_CYCLES) < PHI_CYCLES / 2 ? 1.0 : -1.0);
            ideal = ideal / packet;
            corrected = result + (charge_at[window_close] - charge_at[window_open]) / packet;
        end
    endtask

    task automatic convert(input real amp, input real phase, input real comparator_offset,
                           input logic [2:0] select, input int release_cycle, output int result);
        start(amp, phase, comparator_offset, select, 1'b0, release_cycle);
        finish(result);
    endtask

    // Waits for the clock edge at which the cycle count, relative to the phi origin, reaches the position.
    task automatic wait_phase(input int position);
        do begin
            @(posedge clk);
            #1;
        end while (((cycle - phi_origin) % PHI_CYCLES + PHI_CYCLES) % PHI_CYCLES != position);
    endtask

    // RANGE STEP
    // The range moves from 100 nA to 10 nA at a given cycle after the release, with 5 nA at 135 degrees on
    // the 10 nA range (ideal near -57.6). The window must open at least the settle after the step.
    task automatic range_step(input int release_cycle, input int step_cycle, input string when);
        int stepped, result;
        start(0.05, 135.0, 0.0, 3'd0, 1'b0, release_cycle);
        @(posedge clk);
        repeat (step_cycle) @(posedge clk);
        #1000 range_select = 1'b1;
        stepped = cycle;
        window_open = -1;
        window_close = -1;
        finish(result);
        $display("range step %s: count %0d corrected %f ideal %f window at %0d, step at %0d",
                 when, result, corrected, ideal, window_open, stepped);
        check(window_open - stepped >= 32, $sformatf("range step %s: settle restarted", when));
        check(result - ideal < 3.0 && ideal - result < 3.0, $sformatf("range step %s: count on the new range", when));
        check(corrected - ideal < 0.02 && ideal - corrected < 0.02,
              $sformatf("range step %s: corrected count", when));
    endtask

    int result, length, expected_length, finished;

    initial begin
        #(PERIOD * 2);
        check(reset_int === 1'b1 && up === 1'b0 && dn === 1'b0 && count === 14'd0,
              "outputs in reset");

        // SEQUENCE AND LENGTHS
        for (int select = 0; select < 8; select++) begin
            convert(0.3, 0.0, 0.0, select[2:0], 5, result);
            length = window_close - window_open;
            expected_length = select >= 6 ? 8192 : 256 << select;
            check(length == expected_length, $sformatf("nsel %0d window %0d cycles", select, length));
            check((window_open - phi_origin) % PHI_CYCLES == 0, "window opens on a rising phi edge");
            check(window_open - (phi_origin + 5) >= 32,
                  $sformatf("window after the settle cycles (%0d)", window_open));
            check(worst_residue <= 3.0, $sformatf("residue %f steps", worst_residue));
        end

        // IN PHASE, QUADRATURE AND OFFSET
        // A phi edge falls between each strobe and steering change, so the residue bound checks the frames.
        convert(0.5, 45.0, 0.0, 3'd0, 70, result);
        $display("45 deg: count %0d corrected %f ideal %f", result, corrected, ideal);
        check(corrected - ideal < 0.01 && ideal - corrected < 0.01, "residue-corrected count equals the ideal");
        check(result - ideal < 3.0 && ideal - result < 3.0, "count near 57.6 at 45 deg");
        check(result > 0, "positive count for an in-phase input");
        convert(0.5, 135.0, 2.5, 3'd0, 17, result);
        $display("135 deg with offset: count %0d corrected %f ideal %f", result, corrected, ideal);
        check(corrected - ideal < 0.01 && ideal - corrected < 0.01, "corrected count with offset");
        check(result < 0, "negative count for 135 deg");
        check(result - ideal < 3.0 && ideal - result < 3.0, "count near -57.6 with comparator offset");

        // LARGE OFFSET WITH A QUADRATURE CURRENT
        // 12.8 steps of comparator offset and 0.9 of full scale leading phi by 90 degrees, released 34 cycles
        // before a rising phi edge, so the window opens right after the settle.
        convert(0.9, 90.0, 12.8, 3'd0, PHI_CYCLES - 34, result);
        $display("quadrature with offset: count %0d ideal %f", result, ideal);
        check(result - ideal < 3.0 && ideal - result < 3.0, "settled before the window with offset");

        // RANGE CHANGES
        // Released 34 cycles before a rising phi edge, so the window opens at cycle 35 after the release.
        range_step(PHI_CYCLES - 34, 10, "in the settle");
        range_step(PHI_CYCLES - 34, 33, "just before the window");
        range_step(PHI_CYCLES - 34, 35 + 128, "in the window");

        // A change after done keeps the finished count.
        start(0.05, 135.0, 0.0, 3'd0, 1'b1, PHI_CYCLES - 34);
        finish(result);
        finished = result;
        range_select = 1'b0;
        repeat (20) @(posedge clk);
        check(done === 1'b1 && $signed(count) == finished, "range change after done keeps the count");
        check(rng === 1'b0, "range register follows after done");

        // SHORT RESET AFTER AN OVERLOAD
        // 50 nA in phase on the 10 nA range drives the integrator to its swing. Then a 200 ns rst_n pulse ends
        // 10 ns before a rising edge, 35 cycles before a rising phi edge, and the input stops.
        start(0.5, 0.0, 0.0, 3'd0, 1'b1, 5);
        repeat (400) @(posedge clk);
        check(charge > SWING - 1.0, $sformatf("overload fills C_int (%f)", charge));
        wait_phase(PHI_CYCLES - 36);
        #(PERIOD - 210);
        rst_n = 1'b0;
        amplitude = 0.0;
        #200 rst_n = 1'b1;
        window_open = -1;
        window_close = -1;
        finish(result);
        $display("short reset after overload: count %0d corrected %f ideal %f, reset held %0.0f ns",
                 result, corrected, ideal, reset_held);
        check(reset_held >= PERIOD, "reset_int held a whole clock period after rst_n rises");
        check(result - ideal < 3.0 && ideal - result < 3.0, "count after a short reset");

        // SATURATION
        convert(2.0, 0.0, 0.0, 3'd7, 0, result);
        check(result == 8191, $sformatf("positive saturation %0d", result));
        convert(-2.0, 0.0, 0.0, 3'd6, 0, result);
        check(result == -8192, $sformatf("negative saturation %0d", result));

        if (failures == 0) $display("conversion: 1 passed, 0 failed");
        else               $display("conversion: 0 passed, 1 failed (%0d checks)", failures);
        $finish;
    end

endmodule
