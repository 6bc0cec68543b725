// Conversion control of one channel: sequence, capacitor-frame decision, steering and the signed count.
`timescale 1ns / 1ps

module conversion (
    input  logic        clk,
    input  logic        phi,
    input  logic        rst_n,
    input  logic        range_select,   // 0 for 100 nA, 1 for 10 nA
    input  logic [2:0]  nsel,
    input  logic        below,          // comparator: out below vcm at the falling edge
    output logic        reset_int,      // integrator reset switch
    output logic        up,             // source to x
    output logic        dn,             // sink to x
    output logic        rng,            // range_select registered on the clock
    output logic        done,
    output logic [13:0] count
);

    localparam int SETTLE_CYCLES = 32;

    typedef enum logic [2:0] {SETTLE, WAIT_RISE, WINDOW, FINISHED} state_t;

    state_t      state;
    logic        phi_sample;    // phi at the comparator strobe
    logic        phi_last;      // phi_sample one cycle earlier
    logic        decision;
    logic [1:0]  release_sync;  // rst_n through two flip-flops
    logic        range_change;
    logic [4:0]  settle_count;
    logic [13:0] window_left;
    logic [13:0] window_length;

    // WINDOW LENGTH
    always_comb begin
        if (nsel >= 3'd6) window_length = 14'd8192;
        else              window_length = 14'd256 << nsel;
    end

    // PHI AT THE STROBE
    // phi moves on rising edges of clk, so it is sampled on the falling edge, together with the comparator.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) phi_sample <= 1'b0;
        else        phi_sample <= phi;
    end

    // RESET RELEASE
    // The reset switch discharges C_int with a time constant near 100 ns, so reset_int stays asserted
    // through two rising edges after rst_n rises, at least one whole clock period, however short the pulse.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_int = ~release_sync[1];

    // RANGE
    // A range change before done restarts the settle with the count cleared, so a count never mixes the
    // residue or the packets of two full scales. After done the finished count stays.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rng <= 1'b0;
        else        rng <= range_select;
    end

    assign range_change = (range_select != rng) && !reset_int && (state != FINISHED);

    // DECISION IN THE CAPACITOR FRAME
    // Charge on C_int is positive when out sits below vcm with phi high, or above it with phi low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)         decision <= 1'b0;
        else if (reset_int) decision <= 1'b0;
        else                decision <= ~(below ^ phi_sample);
    end

    // STEERING
    // Formed with gates from the live phi, so the feedback reverses together with the bridge.
    assign up  = ~reset_int & (decision ^ phi);
    assign dn  = ~reset_int & ~(decision ^ phi);

    // SEQUENCE AND COUNTER
    // A rising edge of phi at edge k is seen at edge k + 1, where the decision applied in cycle k is counted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            phi_last     <= 1'b0;
            settle_count <= '0;
            window_left  <= '0;
            count        <= '0;
        end else if (reset_int) begin
            phi_last <= phi_sample;
        end else if (range_change) begin
            phi_last     <= phi_sample;
            state        <= SETTLE;
            settle_count <= '0;
            count        <= '0;
        end else begin
            phi_last <= phi_sample;
            case (state)
                SETTLE: begin
                    settle_count <= settle_count + 5'd1;
                    if (settle_count == SETTLE_CYCLES - 1) state <= WAIT_RISE;
                end
                WAIT_RISE: begin
                    if (!phi_last && phi_sample) begin
                        state       <= WINDOW;
                        window_left <= window_length - 14'd1;
                        count       <= decision ? 14'd1 : 14'h3fff;
                    end
                end
                WINDOW: begin
                    if (decision && count != 14'h1fff)      count <= count + 14'd1;
                    else if (!decision && count != 14'h2000) count <= count - 14'd1;
                    window_left <= window_left - 14'd1;
                    if (window_left == 14'd1) state <= FINISHED;
                end
                default: ;
            endcase
        end
    end

    assign done = (state == FINISHED);

endmodule
