// sar_out against its reference model
`timescale 1ns / 1ps

module sar_out_tb;

    localparam real PERIOD = 10.0;
    localparam int RANDOM_VECTORS = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] d = '0;
    logic [5:0] dec = '1;
    logic [5:0] code;
    logic       valid;
    logic       meta;

    int failures = 0;
    int checks = 0;
    int seed = 1;

    // model state: what the outputs must show
    logic [5:0] model_code = '0;
    logic       model_valid = 1'b0;
    logic       model_meta = 1'b0;

    sar_out dut (.clk, .rst_n, .d, .dec, .code, .valid, .meta);

    always #(PERIOD / 2) clk = ~clk;

    // reference: search down from the MSB for the first undecided bit
    function automatic logic [6:0] reference(input logic [5:0] bits, input logic [5:0] decided);
        logic [5:0] result;
        int k;
        k = 5;
        while (k >= 0 && decided[k] == 1'b1)
            k = k - 1;
        if (k < 0)
            return {1'b0, bits};
        for (int i = 0; i < 6; i++) begin
            if (i > k)
                result[i] = bits[i];
            else if (i == k)
                result[i] = 1'b1;
            else
                result[i] = 1'b0;
        end
        return {1'b1, result};
    endfunction

    // follow the register in the model
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_code  <= '0;
            model_valid <= 1'b0;
            model_meta  <= 1'b0;
        end else begin
            {model_meta, model_code} <= reference(d, dec);
            model_valid <= 1'b1;
        end
    end

    task automatic check(input string where);
        checks++;
        if (code !== model_code) begin
            failures++;
            $display("FAIL %s at %0t ns: code %b, expected %b", where, $time, code, model_code);
        end
        if (valid !== model_valid) begin
            failures++;
            $display("FAIL %s at %0t ns: valid %b, expected %b", where, $time, valid, model_valid);
        end
        if (meta !== model_meta) begin
            failures++;
            $display("FAIL %s at %0t ns: meta %b, expected %b", where, $time, meta, model_meta);
        end
    endtask

    // check once a cycle, 1 ns after the edge and before the inputs move
    always @(posedge clk) begin
        #1 check("cycle");
    end

    // apply one conversion at the converter's capture, 3 to 8.5 ns after the edge
    task automatic convert(input logic [5:0] bits, input logic [5:0] decided);
        int spread;
        @(posedge clk);
        spread = $unsigned($random(seed)) % 56;
        #(3.0 + spread * 0.1);
        d = bits;
        dec = decided;
    endtask

    task automatic reset_mid_cycle();
        @(posedge clk);
        #4.3 rst_n = 1'b0;
        #0.5 check("reset asserted");
        if (code !== '0 || valid !== 1'b0 || meta !== 1'b0) begin
            failures++;
            $display("FAIL at %0t ns: outputs not cleared by the asynchronous reset", $time);
        end
        repeat (2) @(posedge clk);
        #6.1 rst_n = 1'b1;
    endtask

    initial begin
        logic [5:0] bits;

        // release the power-up reset between edges
        #(2.5 * PERIOD + 2.0) rst_n = 1'b1;

        // every dec pattern with several d values
        $display("directed: 64 dec patterns, 5 d values each");
        for (int pattern = 0; pattern < 64; pattern++) begin
            for (int variant = 0; variant < 5; variant++) begin
                case (variant)
                    0: bits = 6'b000000;
                    1: bits = 6'b111111;
                    2: bits = 6'b101010;
                    3: bits = 6'b010101;
                    default: bits = 6'($random(seed));
                endcase
                convert(bits, 6'(pattern));
            end
        end

        // reset in the middle of operation
        $display("reset in operation");
        reset_mid_cycle();
        convert(6'b100110, 6'b111011);
        convert(6'b011001, 6'b111111);

        // random conversions, half of them fully decided
        $display("random: %0d conversions", RANDOM_VECTORS);
        for (int n = 0; n < RANDOM_VECTORS; n++) begin
            if ($random(seed) & 1)
                convert(6'($random(seed)), 6'b111111);
            else
                convert(6'($random(seed)), 6'($random(seed)));
        end

        repeat (2) @(posedge clk);
        #2;
        $display("checked %0d cycles", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
