// ----------------------------------------------------------------------------
// wake_seq_tb.sv : self-checking bench of the wake sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module wake_seq_tb;

    // PERIOD is overridden to find the clock limit. It is declared here, not
    // in a parameter port list, because Icarus reads a time literal there as 0.
    parameter  realtime PERIOD           = 250ns;
    localparam realtime PHASE            = 10ns;
    localparam realtime NEAR             = 0.1ns;
    localparam realtime CLOSE            = 0.05ns;
    localparam realtime SETTLE_CHECK     = 1ps;
    localparam realtime WATCHDOG         = 2ms;
    localparam int      SETTLE_CYCLES    = 1;
    localparam int      MIN_READY_CYCLES = 4;
    localparam int      WAKE_EDGES       = 40;

    logic       clk;
    logic       clock_on;
    logic       rst_n;
    logic       en_req;
    logic [3:0] boost_cycles;
    wire        en;
    wire        boost;
    wire        ready;
    wire        settled;

    wake_seq dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .en_req       (en_req),
        .boost_cycles (boost_cycles),
        .en           (en),
        .boost        (boost),
        .ready        (ready)
    );

    dac_wake_model macro (
        .en      (en),
        .settled (settled)
    );

    // ---------------------------------------------------------------- checks --
    int    failures;
    string case_name;

    function automatic void fail(string check, string detail);
        failures++;
        $display("FAIL %-24s %s: %s at %.3f us", check, case_name, detail, $realtime / 1us);
    endfunction

    // ----------------------------------------------------------------- clock --
    // A fixed grid of half periods; clearing clock_on holds the present level
    // until it is set again.
    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    int      edges;
    realtime last_edge;

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    // ---------------------------------------------------------- wake tracker --
    // A wake starts when the clear releases (rst_n and en_req both high).
    // Edges are counted from there. The synchroniser samples on the first
    // edge after the release, or on a neighbour when an edge lies within NEAR
    // of it, and both outcomes are accepted as long as BOOST and READY
    // follow from the same one.
    logic    released;
    realtime release_time;
    int      release_edges;
    int      sample_first;
    int      sample_last;
    int      cycles_at [1:3];
    int      start_edge;
    int      boost_edge;
    realtime boost_time;
    realtime settle_time;
    int      wakes;

    function automatic int edges_since_release();
        return edges - release_edges;
    endfunction

    initial released = 1'b0;

    always @(rst_n, en_req) begin
        if (rst_n === 1'b1 && en_req === 1'b1 && !released) begin
            released      = 1'b1;
            release_time  = $realtime;
            release_edges = edges;
            sample_first  = ($realtime - last_edge < NEAR) ? 0 : 1;
            sample_last   = 1;
            start_edge    = -1;
            boost_edge    = -1;
            foreach (cycles_at[count]) cycles_at[count] = -1;
        end else if (rst_n !== 1'b1 || en_req !== 1'b1) begin
            released = 1'b0;
        end
    end

    always @(posedge clk) if (released) begin
        int count;
        count = edges_since_release();
        if (count == 1 && $realtime - release_time < NEAR) sample_last = 2;
        if (count <= 3) cycles_at[count] = boost_cycles;
    end

    // BOOST falls boost_cycles edges after the synchronised request
    always @(negedge boost) if (released && rst_n === 1'b1 && en_req === 1'b1) begin
        int count;
        count      = edges_since_release();
        boost_edge = count;
        boost_time = $realtime;
        for (int sample = sample_first; sample <= sample_last; sample++)
            if (start_edge < 0 && count == sample + 1 + cycles_at[sample + 1]) start_edge = sample + 1;
        if (start_edge < 0)
            fail("boost_length", $sformatf("BOOST fell %0d edges after the release (boost_cycles %0d)",
                                           count, cycles_at[sample_first + 1]));
    end

    always @(posedge settled) settle_time = $realtime;

    // READY rises at the later of SETTLE_CYCLES edges after BOOST falls and
    // MIN_READY_CYCLES edges after the synchronised request. The checks wait
    // 1 ps, so that BOOST and the tracker have taken the same edge in either
    // order of evaluation.
    always @(posedge ready) begin
        int      count;
        int      cycles;
        int      expected;
        realtime rise;
        count = edges_since_release();
        rise  = $realtime;
        #(SETTLE_CHECK);
        if (!released) fail("ready_while_cleared", "READY rose with rst_n or en_req low");
        if (!clock_on) fail("ready_clock_stopped", "READY rose while the clock was stopped");
        if (boost !== 1'b0) fail("ready_in_boost", "READY rose while BOOST was high");
        if (settled !== 1'b1)
            fail("ready_before_settled", $sformatf("READY rose %.3f us after the release, before the macro settled",
                                                   (rise - release_time) / 1us));
        if (start_edge < 0) begin
            fail("ready_without_boost_end", $sformatf("READY rose %0d edges after the release", count));
        end else begin
            cycles   = cycles_at[start_edge];
            expected = start_edge + ((cycles + SETTLE_CYCLES > MIN_READY_CYCLES) ? cycles + SETTLE_CYCLES
                                                                                : MIN_READY_CYCLES);
            if (count != expected)
                fail("ready_count", $sformatf("READY rose %0d edges after the release, expected %0d (boost_cycles %0d)",
                                              count, expected, cycles));
            $display("wake %0d %-22s boost_cycles %2d: BOOST falls %.3f us, settled %.3f us, READY %.3f us",
                     wakes, case_name, cycles, (boost_time - release_time) / 1us,
                     (settle_time - release_time) / 1us, (rise - release_time) / 1us);
        end
        wakes++;
    end

    // Asynchronous clears and EN, checked just after each change
    always @(en_req) begin
        #(SETTLE_CHECK);
        if (en !== en_req) fail("en_follows_request", "EN differs from en_req");
        if (en_req === 1'b0 && (boost !== 1'b0 || ready !== 1'b0))
            fail("cleared_by_request", "BOOST or READY still high with en_req low");
        if (released && (boost !== 1'b1 || ready !== 1'b0))
            fail("fresh_boost", "the wake did not restart with BOOST high and READY low");
    end

    always @(rst_n) begin
        #(SETTLE_CHECK);
        if (rst_n === 1'b0 && (ready !== 1'b0 || boost !== en_req))
            fail("cleared_by_reset", "READY high or BOOST not equal to en_req in reset");
        if (released && (boost !== 1'b1 || ready !== 1'b0))
            fail("fresh_boost", "the wake did not restart with BOOST high and READY low");
    end

    always @(negedge settled) begin
        #(SETTLE_CHECK);
        if (ready !== 1'b0) fail("ready_held_unsettled", "READY stayed high after the macro left its settled state");
    end

    // Icarus reports a concatenation of nets as unknown in $isunknown, so the
    // outputs pass through a function argument first.
    function automatic bit unknown(logic [2:0] outputs);
        return $isunknown(outputs);
    endfunction

    always @(posedge clk) begin
        #(SETTLE_CHECK);
        if (unknown({en, boost, ready})) fail("unknown_output", "EN, BOOST or READY unknown");
    end

    // --------------------------------------------------------------- stimulus --
    task automatic after_edge(realtime delay);
        @(posedge clk);
        #(delay);
    endtask

    // A positive phase lies after a rising edge, a negative one before the next
    task automatic at_phase(realtime phase);
        after_edge(phase > 0 ? phase : PERIOD + phase);
    endtask

    task automatic power_down();
        en_req = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    task automatic request(int cycles, realtime phase);
        power_down();
        boost_cycles = cycles;
        at_phase(phase);
        en_req = 1'b1;
    endtask

    task automatic await_ready();
        for (int count = 0; count < WAKE_EDGES; count++) begin
            after_edge(1ns);
            if (ready === 1'b1) return;
        end
        fail("ready_missing", $sformatf("READY did not rise within %0d edges", WAKE_EDGES));
    endtask

    task automatic hold_ready();
        repeat (3) @(posedge clk);
        #1ns;
        if (ready !== 1'b1 || boost !== 1'b0) fail("ready_held", "READY fell or BOOST rose with en_req held");
    endtask

    function automatic string phase_label(realtime phase);
        return $sformatf("%0s%0.2f ns", phase > 0 ? "+" : "", phase);
    endfunction

    // ------------------------------------------------------------------ cases --
    task automatic boost_lengths();
        for (int cycles = 0; cycles < 16; cycles++) for (int side = 0; side < 2; side++) begin
            realtime phase = side ? -PHASE : PHASE;
            case_name = $sformatf("boost %0d %s", cycles, phase_label(phase));
            request(cycles, phase);
            await_ready();
            hold_ready();
        end
    endtask

    // en_req low for 100 ns between two edges, two and five edges into the
    // wake and with READY high
    task automatic short_low_pulse();
        int lengths [2] = '{0, 2};
        int waits   [3] = '{2, 5, 0};
        foreach (lengths[index]) foreach (waits[point]) for (int side = 0; side < 2; side++) begin
            realtime phase = side ? -(PHASE + 100ns) : PHASE;
            case_name = $sformatf("short low %0d/%0d %s", lengths[index], waits[point], phase_label(phase));
            request(lengths[index], PHASE);
            if (waits[point] == 0) await_ready();
            else repeat (waits[point]) @(posedge clk);
            at_phase(phase);
            en_req = 1'b0;
            #100ns;
            en_req = 1'b1;
            await_ready();
            hold_ready();
        end
    endtask

    // Both edges of en_req within 0.1 ns of a clock edge, on either side
    task automatic near_edges();
        realtime offsets [2] = '{-CLOSE, CLOSE};
        foreach (offsets[side]) begin
            realtime phase = offsets[side];

            case_name = $sformatf("rise near edge %s", phase_label(phase));
            request(2, phase);
            await_ready();
            hold_ready();

            // Fall on the edge that sets done, then on the edge that raises READY
            for (int target = 4; target <= 8; target += 4) begin
                case_name = $sformatf("fall near edge %0d %s", target, phase_label(phase));
                request(2, PHASE);
                repeat (phase > 0 ? target : target - 1) @(posedge clk);
                #(phase > 0 ? phase : PERIOD + phase);
                en_req = 1'b0;
                at_phase(PHASE);
                en_req = 1'b1;
                await_ready();
                hold_ready();
            end

            case_name = $sformatf("reset release near edge %s", phase_label(phase));
            request(2, PHASE);
            repeat (3) @(posedge clk);
            #(PHASE);
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #(phase > 0 ? phase : PERIOD + phase);
            rst_n = 1'b1;
            await_ready();
            hold_ready();
        end
    endtask

    // en_req falls during the boost and returns one cycle later
    task automatic fall_during_boost();
        int lengths [2] = '{2, 15};
        foreach (lengths[index]) for (int side = 0; side < 2; side++) begin
            realtime phase = side ? -PHASE : PHASE;
            case_name = $sformatf("fall in boost %0d %s", lengths[index], phase_label(phase));
            request(lengths[index], phase);
            repeat (2) @(posedge clk);
            at_phase(phase);
            en_req = 1'b0;
            #(PERIOD);
            en_req = 1'b1;
            await_ready();
            hold_ready();
        end
    endtask

    // rst_n low for 100 ns in the boost, in the settle count and with READY high
    task automatic reset_mid_wake();
        int waits [3] = '{2, 5, 0};
        foreach (waits[point]) for (int side = 0; side < 2; side++) begin
            realtime phase = side ? -(PHASE + 100ns) : PHASE;
            case_name = $sformatf("reset mid wake %0d %s", waits[point], phase_label(phase));
            request(2, PHASE);
            if (waits[point] == 0) await_ready();
            else repeat (waits[point]) @(posedge clk);
            at_phase(phase);
            rst_n = 1'b0;
            #100ns;
            rst_n = 1'b1;
            await_ready();
            hold_ready();
        end
    endtask

    task automatic stop_clock(logic level);
        if (level) @(posedge clk);
        else       @(negedge clk);
        #(PHASE);
        clock_on = 1'b0;
    endtask

    task automatic hold_stopped(realtime span);
        logic was_ready;
        was_ready = ready;
        #(span);
        if (ready !== was_ready) fail("ready_clock_stopped", "READY changed while the clock was stopped");
    endtask

    // The clock stops in the boost, in the settle count and before the request
    task automatic stopped_clock();
        case_name = "stopped in boost";
        request(2, PHASE);
        repeat (2) @(posedge clk);
        stop_clock(1'b0);
        hold_stopped(2us);
        en_req = 1'b0;
        #(PERIOD / 3);
        en_req = 1'b1;
        hold_stopped(2us);
        clock_on = 1'b1;
        await_ready();
        hold_ready();

        case_name = "stopped in settle count";
        request(1, PHASE);
        repeat (5) @(posedge clk);
        stop_clock(1'b1);
        hold_stopped(4us);
        clock_on = 1'b1;
        await_ready();
        hold_ready();

        case_name = "stopped before request";
        request(0, PHASE);
        stop_clock(1'b0);
        hold_stopped(1us);
        en_req = 1'b0;
        #(PERIOD);
        en_req = 1'b1;
        hold_stopped(4us);
        clock_on = 1'b1;
        await_ready();
        hold_ready();
    endtask

    // boost_cycles changes after the request is synchronised
    task automatic late_boost_cycles();
        int changes [2] = '{15, 0};
        foreach (changes[index]) begin
            case_name = $sformatf("boost_cycles to %0d late", changes[index]);
            request(2, PHASE);
            repeat (2) @(posedge clk);
            #(PHASE);
            boost_cycles = changes[index];
            await_ready();
            hold_ready();
        end
    endtask

    // ------------------------------------------------------------------- run --
    initial begin
        #(WATCHDOG);
        $fatal(1, "watchdog: the bench is still running at %.0f us", $realtime / 1us);
    end

    initial begin
        $display("clock period %.3f ns", PERIOD / 1ns);
        $display("macro settles %s", macro.source());
        failures     = 0;
        wakes        = 0;
        edges        = 0;
        last_edge    = -PERIOD;
        case_name    = "reset";
        clk          = 1'b0;
        clock_on     = 1'b1;
        #1ns;
        rst_n        = 1'b0;
        en_req       = 1'b0;
        boost_cycles = 4'd2;
        repeat (2) @(posedge clk);
        #(PHASE);
        rst_n = 1'b1;

        boost_lengths();
        short_low_pulse();
        near_edges();
        fall_during_boost();
        reset_mid_wake();
        stopped_clock();
        late_boost_cycles();
        power_down();

        $display("%0d wakes reached READY", wakes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
