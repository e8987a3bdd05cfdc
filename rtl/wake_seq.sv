// Wake-up sequencer of the Lizard-Ohm channel.
// PD resets every flip-flop and holds the gated clock high, so that nothing toggles in power-down. After
// PD's release an eight-state Johnson ring steps on every clock edge, its first two flip-flops being the
// two-flop synchroniser of the release, and a stage count steps once a turn of the ring. RST, BOOST and
// READY are decoded from the two, at edges where only one input of their decode changes, so they do not
// glitch, and READY stops the clock.
`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic pd,
    output logic rst,
    output logic boost,
    output logic ready
);

    // clock, held high while PD or READY is high
    logic gated_clk;

    clock_gate gate (
        .clk(clk),
        .hold(pd),
        .stop(ready),
        .gated_clk(gated_clk)
    );

    // ring: 0000 0001 0011 0111 1111 1110 1100 1000, one step an edge
    // Only ring[0] can catch PD's release at the first edge, and ring[1] takes it a cycle later.
    logic [3:0] ring;

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) ring <= '0;
        else ring <= {ring[2:0], !ring[3]};
    end

    // stage: 000 001 011 111 110 100 101, one step as the ring leaves 1111
    // The stage clock is gated like the main one, since the ring changes only while gated_clk is high.
    logic turn, stage_clk;
    logic [2:0] stage;

    assign turn = ring[3] && ring[0];
    assign stage_clk = gated_clk || !turn;

    always_ff @(posedge stage_clk or posedge pd) begin
        if (pd) stage <= '0;
        else stage <= {stage[2] || stage[1], stage[0], !(stage[2] && stage[1])};
    end

    // outputs, edges counted from PD's release
    // RST falls at edge 5 as the stage leaves 000, BOOST at 48 as the ring leaves 1000 in the last stage,
    // READY rises at 49 as the ring reaches 0001. PD forces all three ahead of the reset of the flip-flops.
    logic last_stage;
    assign last_stage = stage[2] && !stage[1] && stage[0];

    assign rst = pd || !(stage[2] || stage[0]);
    assign boost = pd || !(last_stage && !ring[3]);
    assign ready = !pd && last_stage && ring[0] && !ring[1];

endmodule
