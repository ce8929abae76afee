// ----------------------------------------------------------------------------
// dac_wake_model.sv : behavioural wake of the macro's output
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module dac_wake_model (
    input  logic en,
    output logic settled
);

    // --------------------------------------------------------- recorded wake --
    `include "dac_wake_runs.svh"

    // One period of the record's 4 MHz clock on top of the slowest recorded
    // wake, so the model errs late by the margin READY's count must keep.
    // BOOST plays no part: t_wake is the last exit from the band up to 15 us,
    // so no run leaves the band again while its boost is released.
    localparam realtime WAKE = SLOWEST_WAKE + RECORD_PERIOD;

    function automatic string source();
        return $sformatf("%.4f us after EN, the slowest of %0d runs (%s) plus %.0f ns, from %s",
                         WAKE / 1us, RUNS, SLOWEST_RUN, RECORD_PERIOD / 1ns, RUN_NAME);
    endfunction

    // ----------------------------------------------------------------- wake --
    // settled rises WAKE after EN rises and clears at once when EN falls. The
    // epoch is bumped on every EN edge, so a timer started before it never
    // sets settled.
    int unsigned epoch;

    initial begin
        settled = 1'b0;
        epoch   = 0;
    end

    always @(en) begin
        epoch++;
        settled = 1'b0;
        if (en === 1'b1) fork
            settle_after(epoch, $realtime + WAKE);
        join_none
    end

    task automatic settle_after(int unsigned mine, realtime due);
        if (due > $realtime) #(due - $realtime);
        if (mine == epoch) settled = 1'b1;
    endtask

endmodule
