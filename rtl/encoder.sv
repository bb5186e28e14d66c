`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] thermometer,
    output logic [4:0]  code
);

    logic [30:0] sampled;
    logic [30:0] corrected;
    logic [30:0] one_hot;
    logic [4:0]  binary;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sampled <= '0;
        else        sampled <= thermometer;
    end

    // three-input majority; below bit 0 reads as 1, above bit 30 as 0
    always_comb begin
        for (int k = 0; k < 31; k++) begin
            logic below, above;
            below = (k == 0) ? 1'b1 : sampled[k - 1];
            above = (k == 30) ? 1'b0 : sampled[k + 1];
            corrected[k] = (below & sampled[k]) | (sampled[k] & above) | (below & above);
        end
    end

    always_comb begin
        for (int k = 0; k < 31; k++)
            one_hot[k] = corrected[k] & ((k == 30) ? 1'b1 : ~corrected[k + 1]);
    end

    // bit b of the code is set by every one-hot line whose count k + 1 has bit b
    always_comb begin
        for (int b = 0; b < 5; b++) begin
            binary[b] = 1'b0;
            for (int k = 0; k < 31; k++)
                if (((k + 1) >> b) & 1) binary[b] = binary[b] | one_hot[k];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= binary;
    end

endmodule
