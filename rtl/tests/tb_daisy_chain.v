// ------------------------------------------------------------------------------------------------
// tb_daisy_chain.v: two counters shifted out through one chain
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_daisy_chain;

    localparam string  BENCH  = "tb_daisy_chain";
    localparam real    PERIOD = 4000.0;   // ns, 250 kHz
    localparam integer NEAR_P = 45966;    // 16'hB38E, every nibble different

    `include "checks.vh"

    // ============================================================================================
    // Two counters, far one feeding near one
    // ============================================================================================
    reg         clock  = 1'b0;
    reg         preset = 1'b0;
    reg         count  = 1'b0;
    reg         load   = 1'b0;
    reg         shift  = 1'b0;
    reg         far_decision  = 1'b0;
    reg         near_decision = 1'b0;

    wire        far_out, near_out;
    wire [15:0] far_value, far_code, near_value, near_code;

    counter far (
        .clock      (clock),
        .preset     (preset),
        .count      (count),
        .decision   (far_decision),
        .load       (load),
        .shift      (shift),
        .serial_in  (1'b1),
        .serial_out (far_out),
        .value      (far_value),
        .code       (far_code)
    );

    counter #(.PRESET(NEAR_P)) near (
        .clock      (clock),
        .preset     (preset),
        .count      (count),
        .decision   (near_decision),
        .load       (load),
        .shift      (shift),
        .serial_in  (far_out),
        .serial_out (near_out),
        .value      (near_value),
        .code       (near_code)
    );

    always #(PERIOD / 2.0) clock = ~clock;

    // ============================================================================================
    // Steps
    // ============================================================================================
    // Controls change on the falling edge, half a period clear of the counters' edge.
    task automatic step(input logic p, input logic c, input logic l, input logic s,
                        input logic far_d, input logic near_d);
        @(negedge clock);
        {preset, count, load, shift, far_decision, near_decision} = {p, c, l, s, far_d, near_d};
        @(posedge clock);
        #1;
    endtask

    // A conversion's counts on both counters, each decision a bit of the two words
    task automatic convert(input logic [4:0] far_word, input logic [4:0] near_word);
        integer n;
        step(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        for (n = 4; n >= 0; n = n - 1)
            step(1'b0, 1'b1, 1'b0, 1'b0, far_word[n], near_word[n]);
    endtask

    // 32 shifts, the reader taking near_out before each
    // When counting is set, the next conversion is preset on shift 4 and counted on shifts 5 to 9.
    task automatic shift_out(input logic counting, input logic [4:0] far_word,
                             input logic [4:0] near_word, output logic [31:0] stream);
        integer n;
        integer k;
        for (n = 31; n >= 0; n = n - 1) begin
            stream[n] = near_out;
            k         = 31 - n;
            if (counting && k == 4)
                step(1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0);
            else if (counting && k >= 5 && k <= 9)
                step(1'b0, 1'b1, 1'b0, 1'b1, far_word[9 - k], near_word[9 - k]);
            else
                step(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0);
        end
    endtask

    // ============================================================================================
    // Bench
    // ============================================================================================
    // First conversion, far 1 1 1 1 0 (+3, code 643), near 0 0 1 0 0 (-3, code 45963).
    // Second conversion, counted while the first shifts, far 0 0 0 1 0 (-3, code 637),
    // near 1 1 1 0 1 (+3, code 45969).
    logic [31:0] stream;

    initial begin
        check("far_preset",  far.PRESET,  640);
        check("near_preset", near.PRESET, NEAR_P);

        convert(5'b11110, 5'b00100);
        check("far_value",  far_value,  643);
        check("near_value", near_value, 45963);
        step(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);

        // Shift the first codes while the second conversion counts
        shift_out(1'b1, 5'b00010, 5'b11101, stream);
        check("first_near_read", stream[31:16], 45963);
        check("first_far_read",  stream[15:0],  643);
        check("filled_near",     near_code,     65535);

        // Second codes
        step(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
        shift_out(1'b0, 5'b0, 5'b0, stream);
        check("second_near_read", stream[31:16], 45969);
        check("second_far_read",  stream[15:0],  637);
        finish_bench;
    end

    initial begin
        #(PERIOD * 1000);
        $display("FAIL %s: no end after 1000 periods", BENCH);
        $fatal(1);
    end

endmodule
