// Reset test of the wake-up sequencer. Every flip-flop and latch starts unknown and PD is unknown until it is raised,
// once with the clock running and once with the clock stopped. After PD's rise no output may be x or z, on any clock
// edge or with the clock stopped low or high; the count of unknown output samples is the test's figure.
`timescale 1ns / 1ps

module wake_seq_reset_tb;

    localparam realtime PERIOD = 10.0;
    localparam realtime PD_RISE = 23.0;
    localparam int CYCLES = 20;
    localparam realtime WATCHDOG_NS = 10000.0;

    logic clk = 1'b0;
    logic stopped_clk = 1'b0;
    logic pd = 1'bx;
    logic [2:0] running_outputs, stopped_outputs;
    bit running = 1'b1;
    int failures = 0;

    // one sequencer clocked through PD's rise, one whose clock starts later
    wake_seq running_sequencer (
        .clk(clk), .pd(pd), .rst(running_outputs[0]), .boost(running_outputs[1]), .ready(running_outputs[2]));
    wake_seq stopped_sequencer (
        .clk(stopped_clk), .pd(pd), .rst(stopped_outputs[0]), .boost(stopped_outputs[1]), .ready(stopped_outputs[2]));

    always #(PERIOD / 2) if (running) clk = !clk;

    task automatic check(input string name, input logic [2:0] outputs);
        if ($isunknown(outputs[0])) report(name, "RST", outputs[0]);
        if ($isunknown(outputs[1])) report(name, "BOOST", outputs[1]);
        if ($isunknown(outputs[2])) report(name, "READY", outputs[2]);
    endtask

    task automatic report(input string name, input string port, input logic level);
        failures++;
        $display("FAIL at %0.3f ns: %s of the %s sequencer is %b", $realtime, port, name, level);
    endtask

    task automatic check_both();
        check("running", running_outputs);
        check("stopped", stopped_outputs);
    endtask

    // samples 1 ps after every edge of one clock
    task automatic sample_edges(input bit of_stopped, input int count);
        repeat (2 * count) begin
            if (of_stopped) @(stopped_clk);
            else @(clk);
            #0.001;
            check_both();
        end
    endtask

    task automatic sample_idle(input int count);
        repeat (count) begin
            #(PERIOD);
            check_both();
        end
    endtask

    initial begin
        #(PD_RISE);
        pd = 1'b1;
        #0.001;
        check_both();

        // running clock, the other one stopped low
        sample_edges(1'b0, CYCLES);

        // running clock stopped low, then high
        @(negedge clk);
        running = 1'b0;
        sample_idle(CYCLES);
        running = 1'b1;
        @(posedge clk);
        running = 1'b0;
        sample_idle(CYCLES);
        running = 1'b1;

        // the other clock started under PD, then stopped high
        fork
            repeat (2 * CYCLES) #(PERIOD / 2) stopped_clk = !stopped_clk;
            sample_edges(1'b1, CYCLES);
        join
        stopped_clk = 1'b1;
        sample_idle(CYCLES);

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "watchdog: the test ran past %0.0f ns of simulated time", WATCHDOG_NS);
    end

endmodule
