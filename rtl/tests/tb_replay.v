// ------------------------------------------------------------------------------------------------
// tb_replay.v: model decisions replayed into the sequencer and counter
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_replay;

    localparam string  BENCH = "tb_replay";
    localparam integer MOST  = 32768;   // decisions over all conversions

    `include "harness.vh"

    // ============================================================================================
    // Decisions from the file
    // ============================================================================================
    // The file beside this bench, tb_replay.decisions, holds one conversion a record. Its header
    // gives the model's input in pA, code and phase lengths, then one decision a period, 1 for D
    // high, from the first edge after RST's release to the fall that ends compensation.
    reg         decisions     [0:MOST-1];
    integer     first         [0:63];
    integer     length        [0:63];
    integer     input_pa      [0:63];
    integer     model_code    [0:63];
    integer     model_start   [0:63];
    integer     model_sync    [0:63];
    integer     model_comp    [0:63];
    integer     overrun       [0:63];
    integer     conversions;

    task automatic refuse(input string reason);
        $display("FAIL %s: %s", BENCH, reason);
        $fatal(1);
    endtask

    task automatic read_decisions;
        string  path;
        integer file, got, number, position, value, total, label;
        path = `__FILE__;
        path = {path.substr(0, path.len() - 3), ".decisions"};
        file = $fopen(path, "r");
        if (file == 0)
            refuse({"cannot open ", path});

        // Header
        got = $fscanf(file, " conversions %d", conversions);
        if (got != 1 || conversions < 1 || conversions > 64)
            refuse("no conversion count of 1 to 64");

        // Records
        total = 0;
        for (number = 0; number < conversions; number = number + 1) begin
            got = $fscanf(file, " conversion %d input_pa %d code %d start %d synchronous %d compensation %d decisions %d",
                          label, input_pa[number], model_code[number], model_start[number],
                          model_sync[number], model_comp[number], length[number]);
            if (got != 7 || label !== number)
                refuse($sformatf("garbled header of conversion %0d", number));
            if (length[number] < 2 || total + length[number] > MOST)
                refuse($sformatf("conversion %0d holds %0d decisions", number, length[number]));
            first[number]   = total;
            overrun[number] = 0;
            for (position = 0; position < length[number]; position = position + 1) begin
                got = $fscanf(file, "%d", value);
                if (got != 1 || (value !== 0 && value !== 1))
                    refuse($sformatf("garbled decision %0d of conversion %0d", position, number));
                decisions[total + position] = value[0];
            end

            // The first decision is the half period RST holds low.
            if (decisions[total] !== 1'b0)
                refuse($sformatf("conversion %0d opens with D high, RST holds it low", number));
            total = total + length[number];
        end

        // Nothing after the last record
        // Icarus returns 0 rather than -1 at the end of the file, so the end is read from $feof.
        got = $fscanf(file, "%d", value);
        if (got > 0 || !$feof(file))
            refuse("text after the last conversion");
        $fclose(file);
    endtask

    // ============================================================================================
    // Decisions as the sampler gives them
    // ============================================================================================
    // The harness asks once a period outside reset. Position 0 is the half period in reset, so
    // the harness's first start period takes position 1, and each later phase follows on.
    function automatic logic script(input integer phase, input integer position, input integer number);
        integer at;
        at = 1 + position;
        if (phase != STARTING)
            at = at + index[STARTING];
        if (phase == COMPENSATING)
            at = at + index[CONVERTING];
        if (at >= length[number]) begin
            overrun[number] = 1;
            return 1'b0;
        end
        return decisions[first[number] + at];
    endfunction

    // ============================================================================================
    // Bench
    // ============================================================================================
    integer number;

    initial begin
        check_parameters;
        read_decisions;
        release_reset;

        for (number = 0; number < conversions; number = number + 1)
            convert_single(5);

        for (number = 0; number < conversions; number = number + 1) begin
            $display("conversion = %0d", number);
            $display("input_pa = %0d", input_pa[number]);
            check("code",                 codes[number],        model_code[number]);
            check("error",                errors[number],       0);
            check("start_periods",        start_length[number], model_start[number]);
            check("synchronous_periods",  sync_length[number],  model_sync[number]);
            check("compensation_periods", comp_length[number],  model_comp[number]);
            check("decisions_past_end",   overrun[number],      0);
            check("decisions_used",       1 + start_length[number] + sync_length[number] + comp_length[number],
                  length[number]);
            $display("sync_first_edge = %0d", 1 + start_length[number]);
        end
        finish_bench;
    end

endmodule
