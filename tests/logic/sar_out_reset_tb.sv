// sar_out reset test
`timescale 1ns / 1ps

module sar_out_reset_tb;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [5:0] d = 'x;
    logic [5:0] dec = 'x;
    logic [5:0] code;
    logic       valid;
    logic       meta;

    int unknowns = 0;
    int seed = 7;

    sar_out dut (.clk, .rst_n, .d, .dec, .code, .valid, .meta);

    always #(PERIOD / 2) clk = ~clk;

    // count output bits that are x or z
    task automatic count_unknowns(input string where);
        logic [7:0] outputs;
        outputs = {meta, valid, code};
        for (int i = 0; i < 8; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN %s at %0t ns: output bit %0d is %b", where, $time, i, outputs[i]);
            end
        end
    endtask

    task automatic run_cycles(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1 count_unknowns("running");
            #3.5;
            d = 6'($random(seed));
            dec = 6'($random(seed));
        end
    endtask

    initial begin
        // power-up: clock running, reset and inputs unknown
        $display("power-up with unknown inputs");
        #(2 * PERIOD + 2.0) rst_n = 1'b0;
        #0.5 count_unknowns("power-up reset");
        repeat (2) begin
            @(posedge clk);
            #1 count_unknowns("power-up reset");
        end

        // release once the converter drives its outputs
        #2 d = 6'b010011;
        dec = 6'b111111;
        #3.1 rst_n = 1'b1;
        run_cycles(20);

        // reset in operation, inputs unknown while it is held
        $display("reset in operation");
        #1.3 rst_n = 1'b0;
        d = 'x;
        dec = 'x;
        #0.5 count_unknowns("reset in operation");
        repeat (3) begin
            @(posedge clk);
            #1 count_unknowns("reset in operation");
        end
        #2 d = 6'b100000;
        dec = 6'b111110;
        #1.1 rst_n = 1'b1;
        run_cycles(20);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
