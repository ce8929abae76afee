// ----------------------------------------------------------------------------
// dac_wake_model.sv : behavioural wake of the macro's output
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module dac_wake_model (
    input  logic en,
    input  logic boost,
    output logic settled
);

    // ------------------------------------------------------ transistor runs --
    // Wake of the extracted buffer at code 128 into 50 kOhm || 20 pF, in us
    // from the en_req rise. t_wake is the last exit from the 0.5 LSB band.
    // tt, slow and fast from
    //   signoff sim signoff/illico_dac.toml wake --corner tt,slow,fast
    //       --at boost_cycles=0,1,2 --at t_request=0.99u,1.01u
    // and ss_hot (ss, 85 C, 3.0 V) from the same sweep of
    //   signoff sim crossings/illico_dac.toml wake --corner ss_hot
    localparam int RUNS = 24;

    string corner_of [RUNS];
    int    cycles_of [RUNS];
    int    phase_of  [RUNS];
    real   boost_of  [RUNS];
    real   wake_of   [RUNS];
    int    loaded;

    initial begin
        loaded = 0;
        //  corner    boost_cycles, ns after edge, t_boost_fall, t_wake
        run("slow",   0, 240,  0.262,  0.724);
        run("slow",   0,  10,  0.492,  0.905);
        run("slow",   1, 240,  0.512,  0.926);
        run("slow",   1,  10,  0.742,  1.160);
        run("slow",   2, 240,  0.762,  1.180);
        run("slow",   2,  10,  0.992,  1.410);
        run("tt",     0, 240,  0.262,  0.569);
        run("tt",     0,  10,  0.492,  0.915);
        run("tt",     1, 240,  0.512,  0.935);
        run("tt",     1,  10,  0.742,  1.166);
        run("tt",     2, 240,  0.762,  1.186);
        run("tt",     2,  10,  0.992,  1.416);
        run("fast",   0, 240,  0.262,  0.687);
        run("fast",   0,  10,  0.492,  0.928);
        run("fast",   1, 240,  0.512,  0.948);
        run("fast",   1,  10,  0.742,  1.178);
        run("fast",   2, 240,  0.762,  1.198);
        run("fast",   2,  10,  0.992,  1.428);
        run("ss_hot", 0, 240,  0.262,  0.842);
        run("ss_hot", 0,  10,  0.492,  1.114);
        run("ss_hot", 1, 240,  0.512,  1.134);
        run("ss_hot", 1,  10,  0.742,  1.366);
        run("ss_hot", 2, 240,  0.762,  1.386);
        run("ss_hot", 2,  10,  0.992,  1.616);
    end

    function automatic void run(string corner, int cycles, int phase, real boost_fall, real wake);
        corner_of[loaded] = corner;
        cycles_of[loaded] = cycles;
        phase_of[loaded]  = phase;
        boost_of[loaded]  = boost_fall;
        wake_of[loaded]   = wake;
        loaded++;
    endfunction

    // ------------------------------------------------------- model constants --
    // Both are the slowest of the runs above, so the model errs late. The
    // output settles at most 0.624 us after BOOST falls (ss_hot at
    // boost_cycles 1 and 2), so the wake is set by the boost release. The
    // floor is the ss_hot wake with the earliest release measured
    // (boost_cycles 0, request 240 ns after an edge) and stands for a
    // release earlier still.
    localparam realtime RELEASE_SETTLE = 624ns;
    localparam realtime WAKE_FLOOR     = 842ns;

    // Settle time after the EN rise, for a BOOST fall at boost_fall after it
    function automatic realtime settle_time(realtime boost_fall);
        return (boost_fall + RELEASE_SETTLE > WAKE_FLOOR) ? boost_fall + RELEASE_SETTLE : WAKE_FLOOR;
    endfunction

    // Runs that settle later than the model, each printed; 1 ps absorbs the
    // rounding of the typed figures
    function automatic int uncovered_runs();
        int count;
        count = 0;
        for (int index = 0; index < RUNS; index++) begin
            if (wake_of[index] * 1us > settle_time(boost_of[index] * 1us) + 1ps) begin
                $display("FAIL model_covers_runs      %s boost_cycles %0d, %0d ns after edge: t_wake %.3f us, model %.3f us",
                         corner_of[index], cycles_of[index], phase_of[index], wake_of[index],
                         settle_time(boost_of[index] * 1us) / 1us);
                count++;
            end
        end
        return count;
    endfunction

    // ----------------------------------------------------------------- wake --
    // settled rises once EN is high and BOOST low, at the later of the floor
    // after the EN rise and RELEASE_SETTLE after the BOOST fall. Any change of
    // EN or BOOST clears it at once and bumps the epoch, so a timer started
    // before the change never sets it.
    realtime     en_rise;
    realtime     boost_fall;
    logic        en_before;
    logic        boost_before;
    int unsigned epoch;

    initial begin
        settled      = 1'b0;
        en_before    = 1'b0;
        boost_before = 1'b0;
        epoch        = 0;
        en_rise      = 0;
        boost_fall   = 0;
    end

    always @(en, boost) begin
        if (en === 1'b1 && en_before !== 1'b1)       en_rise    = $realtime;
        if (boost !== 1'b1 && boost_before === 1'b1) boost_fall = $realtime;
        en_before    = en;
        boost_before = boost;
        epoch++;
        settled = 1'b0;
        if (en === 1'b1 && boost === 1'b0) fork
            settle_after(epoch, en_rise + settle_time(boost_fall - en_rise));
        join_none
    end

    task automatic settle_after(int unsigned mine, realtime due);
        if (due > $realtime) #(due - $realtime);
        if (mine == epoch) settled = 1'b1;
    endtask

endmodule
