`timescale 1ns / 1ps

// Latch-based clock gate for simulation; the flow maps it to the kit's sg13g2_lgcp_1.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk && enable_latched;

endmodule
