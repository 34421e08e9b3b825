// ------------------------------------------------------------------------------------------------
// tb_start.v: start phase with D already changed at reset
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_start;

    localparam string BENCH = "tb_start";

    `include "harness.vh"

    // ============================================================================================
    // Decisions
    // ============================================================================================
    // Start 0, D high on the first period after reset, the fall on period 2.
    // Start 1, a sampler that ignores RST holds D high through the reset phase. The low on the
    // first start period is no fall, the fall comes on period 5 after a high.
    // Synchronous, alternate from high, sum 0 and D_N high. Compensation 1 1 0, sum +1.
    // Code 640 + 0 + 1 = 641 both times.
    function automatic logic script(input integer phase, input integer index, input integer number);
        case (phase)
            STARTING:   return (number == 0) ? (index == 0) : (index == 2) || (index == 3);
            CONVERTING: return (index % 2) == 0 ? 1'b1 : 1'b0;
            default:    return index < 2;
        endcase
    endfunction

    // ============================================================================================
    // Bench
    // ============================================================================================
    initial begin
        check_parameters;
        release_reset;

        convert_single(5);
        reset_level = 1'b1;
        convert_single(5);

        report("risen_at_release", 0, 641, 0, 2, 664, 3);
        report("high_in_reset",    1, 641, 0, 5, 664, 3);
        finish_bench;
    end

endmodule
