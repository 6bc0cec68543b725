// Conversion control with one input and one output vector, as ngspice's d_cosim wants it.
`timescale 1ns / 1ps

module conversion_cosim (
    input  wire [7:0]  inputs,   // below nsel[2:0] range rst_n phi clk
    output wire [18:0] outputs   // count[13:0] done rng dn up reset_int
);

    wire [18:0] results;

    // Outputs leave 1 ns after the inputs that caused them, as from a cell.
    // ngspice's first time point falls near 10 ns, where d_cosim first runs Icarus, so the reset values
    // posted at 1 ns reach the bridges late with an "impossible delay" warning. Until then every output
    // holds d_cosim's initial 0, which is its reset value except for reset_int, and rst_n closes the
    // reset switch by itself.
    assign #1 outputs = results;

    conversion control (
        .clk(inputs[0]),
        .phi(inputs[1]),
        .rst_n(inputs[2]),
        .range_select(inputs[3]),
        .nsel(inputs[6:4]),
        .below(inputs[7]),
        .reset_int(results[0]),
        .up(results[1]),
        .dn(results[2]),
        .rng(results[3]),
        .done(results[4]),
        .count(results[18:5])
    );

endmodule
