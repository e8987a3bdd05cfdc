// Wake-up sequencer of the Lizard-Ohm channel.
// While PD is high it holds RST and BOOST high and READY low, and an integrated clock gate stops
// the clock to everything but the two-flop synchroniser, which is all that toggles in power-down.
// Once the synchroniser has seen PD low on two edges, a counter releases RST after RST_CYCLES and
// BOOST after BOOST_CYCLES, and raises READY after READY_CYCLES, one cycle after BOOST's fall. The
// clock is then gated off.
// At 1 MHz BOOST falls 47 to 48 us and READY rises 48 to 49 us after PD's release, by its phase
// against CLK. The 1 us between them outlasts the transient that BOOST's fall leaves at OUT, so OUT
// is valid from READY's rise at that clock.
`timescale 1ns / 1ps

module wake_seq #(
    parameter int RST_CYCLES = 3,
    parameter int BOOST_CYCLES = 46,
    parameter int READY_CYCLES = BOOST_CYCLES + 1
) (
    input  logic clk,
    input  logic pd,
    output logic rst,
    output logic boost,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CYCLES + 1);

    // synchroniser: set at once by PD, cleared two edges after its release
    logic [1:0] sync;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= 2'b11;
        else sync <= {sync[0], 1'b0};
    end

    logic hold;
    assign hold = sync[1];

    // clock gate
    logic enable, gated_clk;
    assign enable = !hold && !ready;

    clock_gate gate (
        .clk(clk),
        .enable(enable),
        .gated_clk(gated_clk)
    );

    // count and outputs
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;
    assign next_count = count + 1'b1;

    always_ff @(posedge gated_clk or posedge hold) begin
        if (hold) begin
            count <= '0;
            rst <= 1'b1;
            boost <= 1'b1;
            ready <= 1'b0;
        end else begin
            count <= next_count;
            rst <= next_count < RST_CYCLES;
            boost <= next_count < BOOST_CYCLES;
            ready <= next_count >= READY_CYCLES;
        end
    end

endmodule
