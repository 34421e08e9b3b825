// ------------------------------------------------------------------------------------------------
// tb_back_to_back.v: back-to-back conversions against single ones
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_back_to_back;

    localparam string BENCH = "tb_back_to_back";

    `include "harness.vh"

    // ============================================================================================
    // Decisions
    // ============================================================================================
    // Even conversions, start 0 0 1 1 0, synchronous high but every fourth (sum +332, D_N high),
    // compensation 1 1 1 1 1 0 (sum +4), code 640 + 332 + 4 = 976.
    // Odd conversions, start 1 0, synchronous high every fourth (sum -332, D_N low),
    // compensation 0 0 1 0 (sum -2), code 640 - 332 - 2 = 306.
    function automatic logic script(input integer phase, input integer index, input integer number);
        if (number % 2 == 0)
            case (phase)
                STARTING:   return (index == 2) || (index == 3);
                CONVERTING: return (index % 4) != 0;
                default:    return index < 5;
            endcase
        else
            case (phase)
                STARTING:   return index == 0;
                CONVERTING: return (index % 4) == 0;
                default:    return index == 2;
            endcase
    endfunction

    // ============================================================================================
    // Bench
    // ============================================================================================
    integer number;

    initial begin
        check_parameters;
        release_reset;

        // Two single conversions, then four back to back
        convert_single(37);
        convert_single(2);
        convert_back_to_back(4);

        report("single_even", 0, 976, 0, 5, 664, 6);
        report("single_odd",  1, 306, 0, 2, 664, 4);
        for (number = 2; number < 6; number = number + 1) begin
            if (number % 2 == 0)
                report($sformatf("back_to_back_%0d", number - 1), number,
                       codes[0], errors[0], start_length[0], sync_length[0], comp_length[0]);
            else
                report($sformatf("back_to_back_%0d", number - 1), number,
                       codes[1], errors[1], start_length[1], sync_length[1], comp_length[1]);
        end
        finish_bench;
    end

endmodule
