`timescale 1ns / 1ps

// Clock held high by either input; the flow maps it to the kit's sg13g2_or3_1.
// Both inputs change only while the clock is high or asynchronously, so the gated clock has no short pulse.
module clock_gate (
    input  logic clk,
    input  logic hold,
    input  logic stop,
    output logic gated_clk
);

    assign gated_clk = clk || hold || stop;

endmodule
