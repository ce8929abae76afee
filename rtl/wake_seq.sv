// ----------------------------------------------------------------------------
// wake_seq.sv : wake sequencer for enable, boost and ready
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module wake_seq #(
    parameter int SETTLE_CYCLES    = 1,
    parameter int MIN_READY_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic [3:0] boost_cycles,
    output wire        en,
    output logic       boost,
    output logic       ready
);

    localparam int SETTLE_WIDTH  = (SETTLE_CYCLES > 2)    ? $clog2(SETTLE_CYCLES)    : 1;
    localparam int ELAPSED_WIDTH = (MIN_READY_CYCLES > 2) ? $clog2(MIN_READY_CYCLES) : 1;

    // Every flop is cleared while the request or the reset is low. The clear
    // releases on a raw edge of en_req, so only the first synchroniser stage
    // may change on the next clock edge. Every other flop holds its cleared
    // value until the synchronised request (active) enables it.
    logic clear_n;
    assign clear_n = rst_n & en_req;

    // Request synchroniser
    logic [1:0] sync;
    logic       active;
    logic       start;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign active = sync[1];
    assign start  = sync[0] & ~sync[1];

    // Boost counter
    logic [3:0] remaining;
    logic       done;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            remaining <= '0;
            done      <= 1'b0;
        end else if (start) begin
            remaining <= boost_cycles;
            done      <= (boost_cycles == 4'd0);
        end else if (active && !done) begin
            remaining <= remaining - 4'd1;
            done      <= (remaining == 4'd1);
        end
    end

    // Minimum count from the synchronised request
    // READY waits MIN_READY_CYCLES edges after active rises, which covers
    // the slowest recorded wake plus one cycle even for a request just before
    // an edge. The boost's release leaves the output inside its band, so one
    // edge after the boost ends is enough for SETTLE_CYCLES, and it keeps
    // READY off the edge on which BOOST falls.
    logic [ELAPSED_WIDTH-1:0] elapsed;
    logic                     elapsed_met;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)                    elapsed <= '0;
        else if (active && !elapsed_met) elapsed <= elapsed + 1'b1;
    end

    assign elapsed_met = (elapsed == ELAPSED_WIDTH'(MIN_READY_CYCLES - 1));

    // Settle counter
    logic [SETTLE_WIDTH-1:0] settle;
    logic                    settle_met;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)                 settle <= '0;
        else if (done && !settle_met) settle <= settle + 1'b1;
    end

    assign settle_met = done && (settle == SETTLE_WIDTH'(SETTLE_CYCLES - 1));

    // Ready
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)                       ready <= 1'b0;
        else if (settle_met && elapsed_met) ready <= 1'b1;
    end

    // Outputs
    // A gate, not an alias of en_req: Icarus reports no change on a port
    // that aliases an input set through VPI, so d_cosim would hold en low.
    buf en_buffer (en, en_req);
    assign boost = en_req & ~done;

endmodule
