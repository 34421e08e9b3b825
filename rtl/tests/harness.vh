// ------------------------------------------------------------------------------------------------
// harness.vh: sequencer and counter driven by scripted decisions
// ------------------------------------------------------------------------------------------------
// Included inside a testbench module, which declares BENCH and the function script(phase, index,
// conversion) that gives the sampled decision of each period the channel runs.

    // ============================================================================================
    // Settings
    // ============================================================================================
    localparam integer STARTING     = 0;
    localparam integer CONVERTING   = 1;
    localparam integer COMPENSATING = 2;
    localparam real    PERIOD       = 4000.0;   // ns, 250 kHz
    localparam integer WATCHDOG     = 200000;   // periods in one bench

    // Shipped parameters the hand calculations assume
    localparam integer N_HAND       = 664;
    localparam integer P_HAND       = 640;
    localparam integer LIMIT_HAND   = 8192;

    // ============================================================================================
    // Sequencer and counter
    // ============================================================================================
    reg         clock       = 1'b0;
    reg         reset       = 1'b1;
    reg         request     = 1'b0;
    reg         decision    = 1'b0;
    reg         reset_level = 1'b0;

    wire        channel_reset, channel_sync, count, preset, done, error, serial_out;
    wire [15:0] value, code;

    sequencer sequencer_0 (
        .clock         (clock),
        .reset         (reset),
        .request       (request),
        .decision      (decision),
        .channel_reset (channel_reset),
        .channel_sync  (channel_sync),
        .count         (count),
        .preset        (preset),
        .done          (done),
        .error         (error)
    );

    counter counter_0 (
        .clock      (clock),
        .preset     (preset),
        .count      (count),
        .decision   (decision),
        .load       (done),
        .shift      (1'b0),
        .serial_in  (1'b0),
        .serial_out (serial_out),
        .value      (value),
        .code       (code)
    );

    always #(PERIOD / 2.0) clock = ~clock;

    // ============================================================================================
    // Scripted channel
    // ============================================================================================
    // Each decision changes 1 ns after the edge, as the sampler's output does, so the sequencer
    // sees it at the next edge. RST holds the decision at reset_level, which is low unless a bench
    // models a sampler that ignores RST.
    integer     conversion   = 0;
    integer     index [0:2];
    reg         synchronised = 1'b0;
    reg         finishing;
    integer     phase;

    integer     codes        [0:63];
    integer     errors       [0:63];
    integer     start_length [0:63];
    integer     sync_length  [0:63];
    integer     comp_length  [0:63];

    initial begin
        index[STARTING]     = 0;
        index[CONVERTING]   = 0;
        index[COMPENSATING] = 0;
    end

    always @(posedge clock) begin
        finishing = done;
        #1;

        // Record a finished conversion
        if (finishing) begin
            codes[conversion]        = code;
            errors[conversion]       = error;
            start_length[conversion] = index[STARTING];
            sync_length[conversion]  = index[CONVERTING];
            comp_length[conversion]  = index[COMPENSATING];
            conversion               = conversion + 1;
        end

        // Next decision
        // The sequencer ignores D once it has finished, so the script stops there too.
        if (channel_reset || done) begin
            decision     = reset_level;
            synchronised = 1'b0;
            if (preset) begin
                index[STARTING]     = 0;
                index[CONVERTING]   = 0;
                index[COMPENSATING] = 0;
            end
        end else begin
            if (channel_sync)
                synchronised = 1'b1;
            phase        = channel_sync ? CONVERTING : (synchronised ? COMPENSATING : STARTING);
            decision     = script(phase, index[phase], conversion);
            index[phase] = index[phase] + 1;
        end
    end

    // ============================================================================================
    // Checks
    // ============================================================================================
    `include "checks.vh"

    // RST with CLK low, as the sampler needs
    always @(channel_reset) begin
        if (!reset && clock) begin
            $display("FAIL %s: RST changed with CLK high at %0t", BENCH, $time);
            failures = failures + 1;
        end
    end

    // Shipped parameters
    // A changed default makes every hand-computed code wrong, so it stops the bench first.
    task automatic check_parameters;
        check("periods", sequencer_0.PERIODS, N_HAND);
        check("preset",  counter_0.PRESET,    P_HAND);
        check("limit",   sequencer_0.LIMIT,   LIMIT_HAND);
        if (failures != 0)
            finish_bench;
    endtask

    // ============================================================================================
    // Conversions
    // ============================================================================================
    task automatic release_reset;
        repeat (3) @(posedge clock);
        reset = 1'b0;
        repeat (2) @(posedge clock);
    endtask

    task automatic wait_for(input integer total);
        while (conversion < total)
            @(posedge clock);
        #2;
    endtask

    // One conversion from idle, then idle periods
    task automatic convert_single(input integer idle);
        integer total;
        total = conversion + 1;
        @(negedge clock);
        request = 1'b1;
        @(negedge clock);
        request = 1'b0;
        wait_for(total);
        repeat (idle) @(posedge clock);
    endtask

    // Conversions back to back, request held high
    task automatic convert_back_to_back(input integer number);
        integer total;
        total = conversion + number;
        @(negedge clock);
        request = 1'b1;
        while (conversion < total - 1)
            @(posedge clock);
        @(negedge clock);
        request = 1'b0;
        wait_for(total);
    endtask

    // Results of one conversion
    task automatic report(input string label, input integer number,
                          input integer expected_code, input integer expected_error,
                          input integer expected_start, input integer expected_sync,
                          input integer expected_comp);
        check({label, "_code"},                 codes[number],        expected_code);
        check({label, "_error"},                errors[number],       expected_error);
        check({label, "_start_periods"},        start_length[number], expected_start);
        check({label, "_synchronous_periods"},  sync_length[number],  expected_sync);
        check({label, "_compensation_periods"}, comp_length[number],  expected_comp);
    endtask

    initial begin
        repeat (WATCHDOG) @(posedge clock);
        $display("FAIL %s: no end after %0d periods", BENCH, WATCHDOG);
        $fatal(1);
    end
