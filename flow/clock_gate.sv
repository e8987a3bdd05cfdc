// Clock gate for synthesis: the kit's integrated clock gate in place of the simulation latch
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    sg13g2_lgcp_1 icg (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

endmodule
