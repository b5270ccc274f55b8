// SAR output register
`timescale 1ns / 1ps

// The highest undecided bit k (dec[k] low) sets the code: bit k is 1, the bits below it are 0 and
// those above it are kept. The error is at most half an LSB only where comparator k was still
// resolving a small residue; where the timeout cuts a slow bit loop, comparator k may not have
// started, and the error is not bounded. meta is set whenever a bit is undecided.
module sar_out (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] d,
    input  logic [5:0] dec,
    output logic [5:0] code,
    output logic       valid,
    output logic       meta
);

    logic [5:0] bits;
    logic [5:0] decided;

    // register the converter's outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // all decided, so that the code and meta read 0 in reset
            bits    <= '0;
            decided <= '1;
            valid   <= 1'b0;
        end else begin
            bits    <= d;
            decided <= dec;
            valid   <= 1'b1;
        end
    end

    // replace the undecided bits
    always_comb begin
        code = bits;
        meta = 1'b0;
        for (int k = 0; k < 6; k++) begin
            if (!decided[k]) begin
                code = (bits | (6'd1 << k)) & ~((6'd1 << k) - 6'd1);
                meta = 1'b1;
            end
        end
    end

endmodule
