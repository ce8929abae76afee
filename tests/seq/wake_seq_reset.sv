// ----------------------------------------------------------------------------
// wake_seq_reset.sv : unknown outputs of the wake sequencer in reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module wake_seq_reset_tb;

    localparam realtime PERIOD   = 250ns;
    localparam realtime PHASE    = 10ns;
    localparam realtime SETTLE   = 1ps;
    localparam realtime WATCHDOG = 100us;
    localparam int      WAKE_EDGES = 40;

    logic       clk;
    logic       clock_on;
    logic       rst_n;
    logic [1:0] en_req;
    logic [3:0] boost_cycles;
    wire  [1:0] en;
    wire  [1:0] boost;
    wire  [1:0] ready;

    // One sequencer leaves power-up with en_req low, the other with it high
    for (genvar index = 0; index < 2; index++) begin : sequencer
        wake_seq dut (
            .clk          (clk),
            .rst_n        (rst_n),
            .en_req       (en_req[index]),
            .boost_cycles (boost_cycles),
            .en           (en[index]),
            .boost        (boost[index]),
            .ready        (ready[index])
        );
    end

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ---------------------------------------------------------------- checks --
    int    unknown_outputs;
    string point;
    logic  checking;

    // Each output is copied into a variable first, because Icarus reports a
    // concatenation of nets as unknown in $isunknown.
    function automatic int unknown_bits(logic [2:0] outputs);
        int count;
        count = 0;
        foreach (outputs[bit_index]) if ($isunknown(outputs[bit_index])) count++;
        return count;
    endfunction

    function automatic void check(string where);
        for (int index = 0; index < 2; index++) begin
            int count;
            count = unknown_bits({en[index], boost[index], ready[index]});
            if (count > 0) begin
                unknown_outputs += count;
                $display("FAIL unknown_output  %s, sequencer %0d: en %b, boost %b, ready %b at %.3f us",
                         where, index, en[index], boost[index], ready[index], $realtime / 1us);
            end
        end
    endfunction

    always @(en, boost, ready) if (checking) begin
        #(SETTLE);
        check({point, ", output change"});
    end

    always @(posedge clk) if (checking) begin
        #(SETTLE);
        check({point, ", clock edge"});
    end

    task automatic settle_and_check(string where);
        point = where;
        #(PHASE);
        check(where);
    endtask

    // ------------------------------------------------------------------- run --
    initial begin
        #(WATCHDOG);
        $fatal(1, "watchdog: the reset test is still running at %.0f us", $realtime / 1us);
    end

    // Inputs are set with nonblocking assignments at time 0, so every flop
    // process is already waiting for the clear's edge when it comes.
    initial begin
        unknown_outputs = 0;
        checking        = 1'b0;
        point           = "power-up";
        clk             = 1'b0;
        clock_on        = 1'b0;
        rst_n        <= 1'b0;
        en_req       <= 2'b10;
        boost_cycles <= 4'd2;

        // Before the first clock edge, rst_n low
        settle_and_check("power-up in reset");
        checking = 1'b1;
        en_req = 2'b01;
        settle_and_check("en_req swapped in reset");
        en_req = 2'b11;
        boost_cycles = 4'd0;
        settle_and_check("en_req high in reset, boost_cycles 0");
        en_req = 2'b00;
        boost_cycles = 4'd15;
        settle_and_check("en_req low in reset, boost_cycles 15");
        en_req = 2'b10;
        boost_cycles = 4'd2;
        settle_and_check("en_req low and high in reset");

        // Clock running, then reset released into a wake
        clock_on = 1'b1;
        point = "clock in reset";
        repeat (3) @(posedge clk);
        #(PHASE);
        rst_n = 1'b1;
        point = "after reset";
        #(PHASE);
        en_req = 2'b11;
        point = "wake after reset";
        for (int count = 0; count < WAKE_EDGES && ready !== 2'b11; count++) @(posedge clk);
        if (ready !== 2'b11) $fatal(1, "READY did not rise after reset");

        // Reset in the middle of a wake, then a last wake
        repeat (2) @(posedge clk);
        en_req = 2'b00;
        repeat (2) @(posedge clk);
        en_req = 2'b11;
        repeat (3) @(posedge clk);
        #(PHASE);
        point = "reset mid wake";
        rst_n = 1'b0;
        #100ns;
        rst_n = 1'b1;
        point = "wake after mid reset";
        for (int count = 0; count < WAKE_EDGES && ready !== 2'b11; count++) @(posedge clk);
        if (ready !== 2'b11) $fatal(1, "READY did not rise after the reset in the wake");
        en_req = 2'b00;
        settle_and_check("power-down");
        repeat (2) @(posedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
