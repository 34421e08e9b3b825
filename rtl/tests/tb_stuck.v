// ------------------------------------------------------------------------------------------------
// tb_stuck.v: phases ended at the period limit with the error flag
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_stuck;

    localparam string BENCH = "tb_stuck";

    `include "harness.vh"

    // ============================================================================================
    // Decisions
    // ============================================================================================
    // The limit is 8192 periods. A fall on period 8192 ends a phase normally, one on period 8193
    // comes too late. A good start phase is high then low, a good synchronous step alternates and
    // ends high (sum 0), a good compensation is 1 1 0 (sum +1).
    // Conversion 0, start stuck high, code 640.
    // Conversion 1, start stuck low, code 640.
    // Conversion 2, start falls on period 8192, code 641.
    // Conversion 3, start falls on period 8193, code 640.
    // Conversion 4, compensation stuck high, sum +8192, code 8832.
    // Conversion 5, D_N low and compensation stuck low, sum -8192, code 640 - 8192 wraps to 57984.
    // Conversion 6, D_N low and compensation falls on period 8192, sum 1 - 8191, code 57986.
    // Conversion 7, D_N low and compensation falls on period 8193, 8192 periods counted, code 57986.
    // Conversion 8, D undriven on synchronous period 101.
    // Conversion 9, a good conversion after the errors, code 641.
    function automatic logic script(input integer phase, input integer index, input integer number);
        case (phase)
            STARTING:
                case (number)
                    0:       return 1'b1;
                    1:       return 1'b0;
                    2:       return index == 8190;
                    3:       return index == 8191;
                    default: return index == 0;
                endcase
            CONVERTING:
                case (number)
                    5, 6, 7: return (index % 2) == 0;
                    8:       return (index == 100) ? 1'bz : (index % 2) == 1;
                    default: return (index % 2) == 1;
                endcase
            default:
                case (number)
                    4:       return 1'b1;
                    5:       return 1'b0;
                    6:       return index == 8190;
                    7:       return index == 8191;
                    default: return index < 2;
                endcase
        endcase
    endfunction

    // ============================================================================================
    // Bench
    // ============================================================================================
    initial begin
        check_parameters;
        release_reset;

        repeat (10) convert_single(3);

        report("start_high",              0,   640, 1, 8192,   0,    0);
        report("start_low",               1,   640, 1, 8192,   0,    0);
        report("start_at_limit",          2,   641, 0, 8192, 664,    3);
        report("start_past_limit",        3,   640, 1, 8192,   0,    0);
        report("compensation_high",       4,  8832, 1,    2, 664, 8192);
        report("compensation_low",        5, 57984, 1,    2, 664, 8192);
        report("compensation_at_limit",   6, 57986, 0,    2, 664, 8192);
        report("compensation_past_limit", 7, 57986, 1,    2, 664, 8192);
        check("undriven_error",               errors[8],       1);
        check("undriven_synchronous_periods", sync_length[8],  101);
        check("undriven_compensation_periods", comp_length[8], 0);
        report("recovered",               9,   641, 0,    2, 664,    3);
        finish_bench;
    end

endmodule
