// Self-checking testbench of the wake-up sequencer, run at the 100 MHz sign-off clock and at the 1 MHz bench clock.
// We sample the outputs and the gated clock 1 ps after every clock edge and compare them with the levels that the
// count of edges since PD's fall calls for, so every count is checked on both sides of its edge.
// At 1 MHz the channel is read 50 us after the release, through a reduced model of the servo and the times of BOOST's
// fall and READY's rise, for the sequencer and for reference sequencers with wrong counts, which the read must refuse.
`timescale 1ns / 1ps

// Behavioural sequencer with counts of its own, for the read's refusals
module reference_sequencer #(
    parameter int SYNC_EDGES = 2,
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

    int edges;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) edges <= 0;
        else if (edges < SYNC_EDGES + READY_CYCLES) edges <= edges + 1;
    end

    assign rst = pd || edges < SYNC_EDGES + RST_CYCLES;
    assign boost = pd || edges < SYNC_EDGES + BOOST_CYCLES;
    assign ready = !pd && edges >= SYNC_EDGES + READY_CYCLES;

endmodule


// Servo error after a wake-up, input-referred
module channel_model (
    input logic rst,
    input logic boost,
    input logic ready
);

    // We take the envelope 2 I exp(-K w1 t / 2) of the boosted loop for 1 nA of leakage, at the slowest corner's
    // K w1 of 3.1e5 rad/s, and a time constant of 2 / w1 (about 60 us) in the normal gear. The error is held at its
    // reset value while RST is high, because the servo's integrator is frozen then.
    localparam real ENVELOPE_PA = 2000.0;
    localparam real BOOSTED_NS = 6450.0;
    localparam real NORMAL_NS = 60000.0;

    realtime rst_fall = -1.0;
    realtime boost_fall = -1.0;
    realtime ready_rise = -1.0;

    always @(posedge rst) begin
        rst_fall = -1.0;
        boost_fall = -1.0;
        ready_rise = -1.0;
    end

    always @(negedge rst) rst_fall = $realtime;

    always @(negedge boost) boost_fall = $realtime;

    always @(posedge ready) ready_rise = $realtime;

    function automatic real error_pa(input realtime now);
        realtime boosted_until;
        if (rst !== 1'b0 || rst_fall < 0) return ENVELOPE_PA;
        boosted_until = boost === 1'b0 && boost_fall >= 0 ? boost_fall : now;
        return ENVELOPE_PA * $exp(-(boosted_until - rst_fall) / BOOSTED_NS - (now - boosted_until) / NORMAL_NS);
    endfunction

endmodule


module wake_seq_tb;

    localparam int SYNC_EDGES = 2;
    localparam int RST_CYCLES = 3;
    localparam int BOOST_CYCLES = 46;
    localparam int READY_CYCLES = BOOST_CYCLES + 1;
    localparam realtime READ_NS = 50000.0;
    localparam realtime BOOST_LEAD_NS = 2000.0;
    localparam real BUDGET_PA = 20.0;
    localparam realtime WATCHDOG_NS = 2.0e6;

    logic clk = 1'b0;
    logic pd;
    logic rst, boost, ready;
    realtime period = 10.0;
    bit clock_running = 1'b1;
    bit armed = 1'b0;
    int failures = 0;

    // sequencer under test, with its own counts
    wake_seq sequencer (
        .clk(clk),
        .pd(pd),
        .rst(rst),
        .boost(boost),
        .ready(ready)
    );

    // reference sequencers with wrong counts, for the channel read alone
    logic [2:0] long_boost, short_boost, long_reset, early_ready, late_ready;
    reference_sequencer #(.RST_CYCLES(RST_CYCLES), .BOOST_CYCLES(BOOST_CYCLES + 1), .READY_CYCLES(READY_CYCLES + 1))
        long_boost_sequencer (
        .clk(clk), .pd(pd), .rst(long_boost[0]), .boost(long_boost[1]), .ready(long_boost[2]));
    reference_sequencer #(.RST_CYCLES(RST_CYCLES), .BOOST_CYCLES(12), .READY_CYCLES(13)) short_boost_sequencer (
        .clk(clk), .pd(pd), .rst(short_boost[0]), .boost(short_boost[1]), .ready(short_boost[2]));
    reference_sequencer #(.RST_CYCLES(30), .BOOST_CYCLES(BOOST_CYCLES), .READY_CYCLES(READY_CYCLES))
        long_reset_sequencer (
        .clk(clk), .pd(pd), .rst(long_reset[0]), .boost(long_reset[1]), .ready(long_reset[2]));
    reference_sequencer #(.RST_CYCLES(RST_CYCLES), .BOOST_CYCLES(BOOST_CYCLES), .READY_CYCLES(BOOST_CYCLES))
        early_ready_sequencer (
        .clk(clk), .pd(pd), .rst(early_ready[0]), .boost(early_ready[1]), .ready(early_ready[2]));
    reference_sequencer #(.RST_CYCLES(RST_CYCLES), .BOOST_CYCLES(BOOST_CYCLES), .READY_CYCLES(BOOST_CYCLES + 3))
        late_ready_sequencer (
        .clk(clk), .pd(pd), .rst(late_ready[0]), .boost(late_ready[1]), .ready(late_ready[2]));

    channel_model channel (.rst(rst), .boost(boost), .ready(ready));
    channel_model long_boost_channel (.rst(long_boost[0]), .boost(long_boost[1]), .ready(long_boost[2]));
    channel_model short_boost_channel (.rst(short_boost[0]), .boost(short_boost[1]), .ready(short_boost[2]));
    channel_model long_reset_channel (.rst(long_reset[0]), .boost(long_reset[1]), .ready(long_reset[2]));
    channel_model early_ready_channel (.rst(early_ready[0]), .boost(early_ready[1]), .ready(early_ready[2]));
    channel_model late_ready_channel (.rst(late_ready[0]), .boost(late_ready[1]), .ready(late_ready[2]));

    // clock, which stops at its present level while clock_running is low
    initial forever begin
        wait (clock_running);
        #(period / 2);
        if (clock_running) clk = !clk;
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // edges since PD's last fall
    int edges = 0;
    realtime clk_change = 0.0, pd_rise = 0.0, pd_fall = 0.0;

    always @(posedge clk) if (!pd) edges++;
    always @(clk) clk_change = $realtime;
    always @(pd) edges = 0;
    always @(posedge pd) pd_rise = $realtime;
    always @(negedge pd) pd_fall = $realtime;

    // changes of the outputs and of the gated clock between samples
    function automatic string name_of(input int index);
        case (index)
            0: return "RST";
            1: return "BOOST";
            2: return "READY";
            default: return "the gated clock";
        endcase
    endfunction

    wire [3:0] watched = {sequencer.gated_clk, ready, boost, rst};
    int toggles[4] = '{0, 0, 0, 0};
    realtime changed[4];

    for (genvar i = 0; i < 4; i++) begin : watch
        always @(watched[i]) begin
            toggles[i]++;
            changed[i] = $realtime;
        end
    end

    // The gated clock follows CLK, and PD's edges while CLK is low, so it may change twice between samples.
    localparam int KEPT = 4;
    realtime gate_changes[KEPT], pd_changes[KEPT];
    int gate_count = 0, pd_count = 0;

    always @(sequencer.gated_clk) begin
        if (gate_count < KEPT) gate_changes[gate_count] = $realtime;
        gate_count++;
    end

    always @(pd) begin
        if (pd_count < KEPT) pd_changes[pd_count] = $realtime;
        pd_count++;
    end

    function automatic bit at_pd_edge(input realtime moment);
        for (int i = 0; i < pd_count && i < KEPT; i++)
            if (pd_changes[i] == moment) return 1'b1;
        return 1'b0;
    endfunction

    // what one wake-up did, counted in edges since PD's fall
    int first_pulse, pulses, rst_fall, boost_fall, ready_rise;

    always @(negedge pd) begin
        first_pulse = -1;
        pulses = 0;
        rst_fall = -1;
        boost_fall = -1;
        ready_rise = -1;
    end

    task automatic sample(input bit at_rise);
        logic [3:0] expected;
        expected[0] = pd || edges < SYNC_EDGES + RST_CYCLES;
        expected[1] = pd || edges < SYNC_EDGES + BOOST_CYCLES;
        expected[2] = !pd && edges >= SYNC_EDGES + READY_CYCLES;
        expected[3] = clk || pd || expected[2];

        for (int i = 0; i < 4; i++)
            if (watched[i] !== expected[i])
                fail($sformatf("%s is %b, %0d clock edges after PD's fall with PD %b, and should be %b",
                               name_of(i), watched[i], edges, pd, expected[i]));
        for (int i = 0; i < 3; i++) begin
            if (toggles[i] > 1)
                fail($sformatf("%s changed %0d times between two samples", name_of(i), toggles[i]));
            else if (toggles[i] == 1 && changed[i] != pd_rise && !(at_rise && changed[i] == clk_change))
                fail($sformatf("%s changed at %0.3f ns, neither on a rising clock edge nor at PD's rise",
                               name_of(i), changed[i]));
        end
        if (gate_count > KEPT || gate_count > pd_count + 1)
            fail($sformatf("the gated clock changed %0d times between two samples, with %0d edges of PD",
                           gate_count, pd_count));
        for (int i = 0; i < gate_count && i < KEPT; i++)
            if (gate_changes[i] != clk_change && !at_pd_edge(gate_changes[i]))
                fail($sformatf("the gated clock changed at %0.3f ns, neither on a clock edge nor on PD's",
                               gate_changes[i]));

        if (at_rise && !pd) begin
            if (toggles[3] > 0 && changed[3] == clk_change && watched[3] === 1'b1) begin
                pulses++;
                if (first_pulse < 0) first_pulse = edges;
            end
            if (toggles[0] == 1 && rst === 1'b0) rst_fall = edges;
            if (toggles[1] == 1 && boost === 1'b0) boost_fall = edges;
            if (toggles[2] == 1 && ready === 1'b1) ready_rise = edges;
        end
        toggles = '{0, 0, 0, 0};
        gate_count = 0;
        pd_count = 0;
    endtask

    always @(clk) if (armed) begin
        #0.001;
        sample(clk);
    end

    always @(posedge ready) if (armed && pd) fail("READY rose while PD is high");

    // PD sets the outputs at once, whatever the clock does
    always @(posedge pd) if (armed) begin
        #0.001;
        if ({rst, boost, ready} !== 3'b110)
            fail($sformatf("RST, BOOST and READY are %b just after PD's rise", {rst, boost, ready}));
    end

    // counts of the last whole wake-up
    // The synchroniser is inside the sequencer's counter, so the gated clock runs from the first edge after PD's fall.
    task automatic check_counts();
        if (first_pulse != 1)
            fail($sformatf("the first gated clock pulse came %0d edges after PD's fall, not on the first", first_pulse));
        if (rst_fall != SYNC_EDGES + RST_CYCLES)
            fail($sformatf("RST fell %0d edges after PD's fall, not %0d", rst_fall, SYNC_EDGES + RST_CYCLES));
        if (boost_fall != SYNC_EDGES + BOOST_CYCLES)
            fail($sformatf("BOOST fell %0d edges after PD's fall, not %0d", boost_fall, SYNC_EDGES + BOOST_CYCLES));
        if (ready_rise != SYNC_EDGES + READY_CYCLES)
            fail($sformatf("READY rose %0d edges after PD's fall, not %0d", ready_rise, SYNC_EDGES + READY_CYCLES));
        if (ready_rise != boost_fall + 1)
            fail($sformatf("BOOST fell on edge %0d and READY rose on edge %0d, not on the next one",
                           boost_fall, ready_rise));
        if (pulses != SYNC_EDGES + READY_CYCLES)
            fail($sformatf("%0d gated clock pulses in the wake-up, not %0d", pulses, SYNC_EDGES + READY_CYCLES));
    endtask

    // rules of the read
    // A time of -1 is an event that has not happened in this wake-up.
    function automatic bit boost_in_time(input realtime boost_fall);
        return boost_fall >= 0 && boost_fall - pd_fall <= READ_NS - BOOST_LEAD_NS;
    endfunction

    function automatic bit ready_in_time(input realtime ready_rise);
        return ready_rise >= 0 && ready_rise - pd_fall <= READ_NS;
    endfunction

    // READY must rise at least a cycle after BOOST's fall, because the fall leaves a transient on OUT
    function automatic bit ready_after_boost(input realtime boost_fall, input realtime ready_rise);
        return boost_fall >= 0 && ready_rise >= 0 && ready_rise - boost_fall >= period;
    endfunction

    function automatic string since_release(input realtime moment);
        if (moment < 0) return "missing";
        return $sformatf("at %0.4f us", (moment - pd_fall) / 1000.0);
    endfunction

    // read 50 us after PD's fall
    // The right counts pass every rule, and each copy with wrong counts must fail the rule aimed at it.
    task automatic read_channel(input real phase);
        real error = channel.error_pa($realtime);
        string boost_fall = since_release(channel.boost_fall);
        string ready_rise = since_release(channel.ready_rise);

        $display("PD released at phase %0.4f of 1 MHz: BOOST's fall %s, READY's rise %s, %0.2f pA at the read",
                 phase, boost_fall, ready_rise, error);
        if (!ready || error > BUDGET_PA)
            fail($sformatf("channel read with READY %b and an error of %0.1f pA, budget %0.1f pA", ready, error, BUDGET_PA));
        if (!boost_in_time(channel.boost_fall))
            fail($sformatf("PD released at phase %0.4f: BOOST's fall %s, less than %0.1f us before the read",
                           phase, boost_fall, BOOST_LEAD_NS / 1000.0));
        if (!ready_in_time(channel.ready_rise))
            fail($sformatf("PD released at phase %0.4f: READY's rise %s, not by the read", phase, ready_rise));
        if (!ready_after_boost(channel.boost_fall, channel.ready_rise))
            fail($sformatf("PD released at phase %0.4f: BOOST's fall %s and READY's rise %s, not a cycle later",
                           phase, boost_fall, ready_rise));

        if (boost_in_time(long_boost_channel.boost_fall))
            fail("the read accepts BOOST one cycle longer");
        if (short_boost[2] === 1'b1 && short_boost_channel.error_pa($realtime) <= BUDGET_PA)
            fail("the channel model accepts BOOST 12 cycles long");
        if (long_reset[2] === 1'b1 && long_reset_channel.error_pa($realtime) <= BUDGET_PA)
            fail("the channel model accepts RST 30 cycles long");
        if (ready_after_boost(early_ready_channel.boost_fall, early_ready_channel.ready_rise))
            fail("the read accepts READY rising with BOOST's fall");
        if (late_ready[2] === 1'b1 || ready_in_time(late_ready_channel.ready_rise))
            fail("the read accepts READY three cycles after BOOST's fall");
    endtask

    // stimulus helpers, PD moving at a fraction of the period after a rising edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_pd(input logic level, input real phase);
        @(posedge clk);
        #(phase * period);
        pd = level;
    endtask

    task automatic pulse_pd(input logic level, input real phase, input real width);
        @(posedge clk);
        #(phase * period);
        pd = level;
        #(width * period);
        pd = !level;
    endtask

    task automatic wake_up(input real phase);
        set_pd(1'b0, phase);
        fork
            cycles(SYNC_EDGES + READY_CYCLES + 4);
            if (period >= 1000.0) begin
                #(READ_NS);
                read_channel(phase);
            end
        join
        check_counts();
    endtask

    task automatic stop_clock(input logic level);
        if (level) @(posedge clk);
        else @(negedge clk);
        clock_running = 1'b0;
        #(10 * period);
        sample(1'b0);
        clock_running = 1'b1;
    endtask

    // scenarios
    // A phase of 0.0002 is the closest to a rising edge that both clocks allow, because at 100 MHz it is 2 ps, one
    // time step after the sample. At 1 MHz it gives the latest BOOST and READY.
    real phases[6] = '{0.25, 0.75, 0.02, 0.98, 0.55, 0.0002};

    task automatic scenarios();
        // PD held high
        cycles(20);

        // release at several phases, then power-down
        foreach (phases[i]) begin
            wake_up(phases[i]);
            set_pd(1'b1, 0.3);
            cycles(5);
        end

        // released for exactly one cycle, then for two
        pulse_pd(1'b0, 0.6, 1.0);
        cycles(5);
        pulse_pd(1'b0, 0.6, 2.0);
        cycles(5);

        // PD again during RST, at the count of 2 in the high and the low phase, then a whole wake-up
        set_pd(1'b0, 0.25);
        cycles(SYNC_EDGES + 1);
        set_pd(1'b1, 0.25);
        cycles(3);
        set_pd(1'b0, 0.75);
        cycles(SYNC_EDGES + 1);
        set_pd(1'b1, 0.75);
        cycles(3);
        wake_up(0.25);
        set_pd(1'b1, 0.25);
        cycles(3);

        // PD again during BOOST, at the count of 21
        set_pd(1'b0, 0.25);
        cycles(SYNC_EDGES + 20);
        set_pd(1'b1, 0.45);
        cycles(3);

        // glitches while PD is high: in the high phase, in the low phase, across a rising edge
        pulse_pd(1'b0, 0.1, 0.3);
        pulse_pd(1'b0, 0.6, 0.3);
        pulse_pd(1'b0, 0.8, 0.4);
        cycles(3);

        // glitches while PD is low: in RST, in BOOST, across an edge, after READY; each restarts the wake-up
        set_pd(1'b0, 0.25);
        cycles(SYNC_EDGES + 1);
        pulse_pd(1'b1, 0.1, 0.3);
        cycles(SYNC_EDGES + 10);
        pulse_pd(1'b1, 0.6, 0.3);
        cycles(SYNC_EDGES + 30);
        pulse_pd(1'b1, 0.8, 0.4);
        cycles(SYNC_EDGES + READY_CYCLES + 4);
        check_counts();
        pulse_pd(1'b1, 0.6, 0.2);
        cycles(SYNC_EDGES + READY_CYCLES + 4);
        check_counts();
        set_pd(1'b1, 0.25);
        cycles(3);

        // clock stopped in power-down, low and high, then a whole wake-up
        stop_clock(1'b0);
        stop_clock(1'b1);
        cycles(3);
        wake_up(0.25);
        set_pd(1'b1, 0.25);
        cycles(3);
    endtask

    // PD rises from unknown at time zero, as the pin does with the supply: with PD high the gated clock has no
    // edges, so the flip-flops are reset by PD's edge alone.
    initial begin
        pd = 1'b1;
        cycles(3);
        armed = 1'b1;
        toggles = '{0, 0, 0, 0};
        scenarios();

        @(negedge clk);
        clock_running = 1'b0;
        period = 1000.0;
        #1000;
        clock_running = 1'b1;
        scenarios();

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "watchdog: the bench ran past %0.0f ns of simulated time", WATCHDOG_NS);
    end

endmodule
