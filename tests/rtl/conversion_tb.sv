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
    // Charge is in units of I_FS x T0 and counted in the capacitor frame.
    real amplitude = 0.0;
    real phase_deg = 0.0;
    real offset = 0.0;       // comparator offset in charge units
    real charge = 0.0;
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
    // The cycle that ends at this edge ran with the phi and steering of its start.
    logic phi_cycle, up_cycle, dn_cycle;
    always @(posedge clk) begin
        real sign, step;
        sign = phi_cycle ? 1.0 : -1.0;
        step = input_charge(cycle) * sign;
        if (up_cycle) step = step + sign;
        if (dn_cycle) step = step - sign;
        if (reset_int) charge = 0.0;
        else           charge = charge + step;
        cycle = cycle + 1;
        if ((cycle - phi_origin) % PHI_CYCLES == 0) phi <= #20 1'b1;
        if ((cycle - phi_origin) % PHI_CYCLES == PHI_CYCLES / 2) phi <= #20 1'b0;
        #100;
        phi_cycle = phi;
        up_cycle = up;
        dn_cycle = dn;
        if (!reset_int && (up === dn)) begin
            $display("FAIL cycle %0d: up and dn both %b", cycle, up);
            failures++;
        end
        if (!reset_int && (charge > worst_residue)) worst_residue = charge;
        if (!reset_int && (-charge > worst_residue)) worst_residue = -charge;
    end

    always @(negedge clk) below <= (charge * (phi ? 1.0 : -1.0) + offset) > 0.0;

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
    task automatic convert(input real amp, input real phase, input real comparator_offset,
                           input logic [2:0] select, input int release_cycle, output int result);
        amplitude = amp;
        phase_deg = phase;
        offset = comparator_offset;
        nsel = select;
        rst_n = 1'b0;
        window_open = -1;
        window_close = -1;
        worst_residue = 0.0;
        repeat (3) @(posedge clk);
        phi_origin = cycle - release_cycle;
        phi = ((cycle - phi_origin) % PHI_CYCLES) < PHI_CYCLES / 2;
        #300 rst_n = 1'b1;
        wait (done === 1'b1);
        @(posedge clk);
        result = $signed(count);
        ideal = 0.0;
        for (int index = window_open; index < window_close; index++)
            ideal += input_charge(index) * (((index - phi_origin) % PHI_CYCLES) < PHI_CYCLES / 2 ? 1.0 : -1.0);
        corrected = result + charge_at[window_close] - charge_at[window_open];
    endtask

    int result, length, expected_length;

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
