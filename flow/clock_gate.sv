// Clock gate for synthesis: one kit OR gate, the only cell on CLK
// With HOLD high its PMOS stack is open, so CLK's slow edges draw no crowbar current in power-down.
module clock_gate (
    input  logic clk,
    input  logic hold,
    input  logic stop,
    output logic gated_clk
);

    sg13g2_or3_1 or_gate (
        .A(clk),
        .B(hold),
        .C(stop),
        .X(gated_clk)
    );

endmodule
