// ------------------------------------------------------------------------------------------------
// sequencer.v: phases of one channel conversion
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer #(
    parameter integer PERIODS       = 664,   // synchronous periods, N
    parameter integer LIMIT         = 8192,  // longest start phase or compensation, < 65536
    parameter integer RESET_PERIODS = 4      // periods of the reset phase
) (
    input  wire clock,
    input  wire reset,
    input  wire request,
    input  wire decision,
    output reg  channel_reset,
    output wire channel_sync,
    output wire count,
    output wire preset,
    output wire done,
    output reg  error
);

    // ============================================================================================
    // Phases
    // ============================================================================================
    localparam [2:0] IDLE       = 3'd0,
                     RESETTING  = 3'd1,
                     STARTING   = 3'd2,
                     CONVERTING = 3'd3,
                     COMPENSATE = 3'd4,
                     FINISHED   = 3'd5;

    reg  [2:0]  phase;
    reg  [15:0] periods;
    reg         decision_before;
    reg         failed;

    // The sampler latches D at the same edge, so at each edge this logic sees the decision of the
    // period that has just ended. A phase that ends on a fall of D therefore runs that last low
    // period in full, which puts both ends of a conversion one period past the same threshold.
    wire        fell    = !decision && decision_before;

    // An undriven D (x or z, as from an unconnected co-simulation port) ends the conversion with
    // the error flag rather than a code counted from unknowns. Synthesis drops this term.
    wire        unknown = (decision !== 1'b0) && (decision !== 1'b1);

    // ============================================================================================
    // Channel and counter controls
    // ============================================================================================
    assign channel_sync  = (phase == CONVERTING);
    assign count         = (phase == CONVERTING) || (phase == COMPENSATE);
    assign preset        = (phase == RESETTING);
    assign done          = (phase == FINISHED);

    // Channel reset on the falling edge
    // RST must fall while CLK is low, else the sampler's output takes its master's value at once.
    // It therefore changes half a period after the phase, and the first start period runs half
    // in reset with D held at -1.
    always @(negedge clock or posedge reset) begin
        if (reset)
            channel_reset <= 1'b1;
        else
            channel_reset <= (phase == IDLE) || (phase == RESETTING) || (phase == FINISHED);
    end

    // ============================================================================================
    // Phase sequence
    // ============================================================================================
    always @(posedge clock or posedge reset) begin
        if (reset) begin
            phase           <= IDLE;
            periods         <= 16'd0;
            decision_before <= 1'b0;
            failed          <= 1'b0;
            error           <= 1'b0;
        end else begin
            case (phase)

                // Idle with the channel held in reset
                // The references do not switch while idle, and every conversion begins from the
                // same reset however long the idle time was.
                IDLE: begin
                    if (request) begin
                        phase   <= RESETTING;
                        periods <= 16'd0;
                    end
                end

                // Reset phase, counter preset
                RESETTING: begin
                    failed <= 1'b0;
                    if (periods == RESET_PERIODS - 1) begin
                        phase   <= STARTING;
                        periods <= 16'd0;
                    end else begin
                        periods <= periods + 16'd1;
                    end
                end

                // Start phase, until D falls
                // The decision of the half period in reset is taken as the -1 that RST holds,
                // whatever D did, so a sampler slow to reset cannot end this phase with a false
                // fall. LIMIT counts the periods after it.
                STARTING: begin
                    if (periods == 16'd0) begin
                        decision_before <= 1'b0;
                        periods         <= 16'd1;
                    end else begin
                        decision_before <= decision;
                        if (unknown) begin
                            phase  <= FINISHED;
                            failed <= 1'b1;
                        end else if (fell) begin
                            phase   <= CONVERTING;
                            periods <= 16'd0;
                        end else if (periods == LIMIT) begin
                            phase  <= FINISHED;
                            failed <= 1'b1;
                        end else begin
                            periods <= periods + 16'd1;
                        end
                    end
                end

                // Synchronous periods
                CONVERTING: begin
                    decision_before <= decision;
                    if (unknown) begin
                        phase  <= FINISHED;
                        failed <= 1'b1;
                    end else if (periods == PERIODS - 1) begin
                        phase   <= COMPENSATE;
                        periods <= 16'd0;
                    end else begin
                        periods <= periods + 16'd1;
                    end
                end

                // Compensation, until D falls
                // The decision before the first compensation period is D_N, the last synchronous one.
                COMPENSATE: begin
                    decision_before <= decision;
                    if (unknown) begin
                        phase  <= FINISHED;
                        failed <= 1'b1;
                    end else if (fell) begin
                        phase <= FINISHED;
                    end else if (periods == LIMIT - 1) begin
                        phase  <= FINISHED;
                        failed <= 1'b1;
                    end else begin
                        periods <= periods + 16'd1;
                    end
                end

                // Code ready, next conversion or idle
                FINISHED: begin
                    error   <= failed;
                    periods <= 16'd0;
                    phase   <= request ? RESETTING : IDLE;
                end

                default: phase <= IDLE;

            endcase
        end
    end

endmodule
