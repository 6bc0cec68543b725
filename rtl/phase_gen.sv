// Break-before-make bridge phases from phi, a cross-coupled NOR2 pair of kit cells.
`timescale 1ns / 1ps

module phase_gen (
    input  wire phi,
    output wire phi1,
    output wire phi2
);

    wire phi_n;

    sg13g2_inv_1  invert (.Y(phi_n), .A(phi));
    sg13g2_nor2_1 first  (.Y(phi1), .A(phi_n), .B(phi2));
    sg13g2_nor2_1 second (.Y(phi2), .A(phi), .B(phi1));

endmodule
