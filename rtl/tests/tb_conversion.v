// ------------------------------------------------------------------------------------------------
// tb_conversion.v: codes of scripted conversions against hand counts
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_conversion;

    localparam string BENCH = "tb_conversion";

    `include "harness.vh"

    // ============================================================================================
    // Decisions
    // ============================================================================================
    // Start phase, 3 low, 5 high, then the fall on period 9.
    // Synchronous, 5 high in every 8 periods, 415 high and 249 low over 664, sum +166. The last
    // decision D_N is low in conversions 0 and 2 and high in conversion 1.
    // Compensation 0, 1 1 1 0, fall on period 4, sum +2, code 640 + 166 + 2 = 808.
    // Compensation 1, 0 after D_N high, fall on period 1, sum -1, code 640 + 166 - 1 = 805.
    // Compensation 2, 0 1 1 1 0, the first low follows D_N low and ends nothing, fall on period 5,
    // sum +1, code 640 + 166 + 1 = 807.
    function automatic logic script(input integer phase, input integer index, input integer number);
        case (phase)
            STARTING:   return (index >= 3) && (index < 8);
            CONVERTING: return (number == 1) ? (index % 8) >= 3 : (index % 8) < 5;
            default:
                case (number)
                    0:       return index < 3;
                    1:       return index >= 1;
                    default: return (index >= 1) && (index < 4);
                endcase
        endcase
    endfunction

    // ============================================================================================
    // Bench
    // ============================================================================================
    initial begin
        check_parameters;
        release_reset;

        convert_single(10);
        convert_single(1);
        convert_single(200);

        report("first",  0, 808, 0, 9, 664, 4);
        report("second", 1, 805, 0, 9, 664, 1);
        report("third",  2, 807, 0, 9, 664, 5);

        // Idle holds the code and the count
        check("idle_code",  code,  807);
        check("idle_value", value, 807);
        finish_bench;
    end

endmodule
