// ------------------------------------------------------------------------------------------------
// channel_control.v: sequencer top for the channel's co-simulation
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The deck's d_cosim instance maps its input and output vectors to these ports in this order.
module channel_control (
    input  wire clock,
    input  wire decision,
    output wire channel_reset,
    output wire channel_sync
);

    // ============================================================================================
    // Power-on reset
    // ============================================================================================
    // The reset rises after a zero delay, once the sequencer's blocks wait for its edge. Set high
    // from the start it makes no edge, and RST and SYNC stay unknown until the first clock.
    localparam real POWER_ON = 1000.0;   // ns, before the first rising clock edge

    reg power_on;

    initial begin
        power_on = 1'b0;
        #0 power_on = 1'b1;
        #(POWER_ON) power_on = 1'b0;
    end

    // ============================================================================================
    // Sequencer, one conversion after another
    // ============================================================================================
    sequencer sequencer_0 (
        .clock         (clock),
        .reset         (power_on),
        .request       (1'b1),
        .decision      (decision),
        .channel_reset (channel_reset),
        .channel_sync  (channel_sync),
        .count         (),
        .preset        (),
        .done          (),
        .error         ()
    );

endmodule
