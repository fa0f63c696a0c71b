// ---------------------------------------------------------------------------
// decimator.sv    Sinc3 decimator by 128 of the three-level code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator (
    input  logic        clk_bit,
    input  logic        rst_n,
    input  logic        q_high,
    input  logic        q_low,
    output logic [15:0] data,
    output logic        valid
);

    // The sum of 128^3 codes reaches +-2^21, so 22 bits would wrap at +FS.
    localparam int WIDTH      = 23;
    localparam int RATIO      = 128;
    localparam int SHIFT      = 6;
    localparam int FIRST_WORD = 3;

    localparam logic signed [15:0] MAXIMUM = 16'h7fff;
    localparam logic signed [15:0] MINIMUM = 16'h8000;

    // -----------------------------------------------------------------------
    // Three-level code
    // -----------------------------------------------------------------------

    // q_high without q_low is a bubble and reads 0, as q_high + q_low - 1 does
    logic signed [WIDTH-1:0] code;

    always_comb begin
        if (q_high && q_low)
            code = 1;
        else if (!q_high && !q_low)
            code = -1;
        else
            code = 0;
    end

    // -----------------------------------------------------------------------
    // Integrators at the bit rate
    // -----------------------------------------------------------------------

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] sum1, sum2, sum3;

    assign sum1 = integrator1 + code;
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    always_ff @(posedge clk_bit or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
        end
    end

    // -----------------------------------------------------------------------
    // Word timing
    // -----------------------------------------------------------------------

    logic [$clog2(RATIO)-1:0] bit_count;
    logic [1:0]               word_count;
    logic                     word_end;

    assign word_end = (bit_count == RATIO - 1);

    always_ff @(posedge clk_bit or negedge rst_n) begin
        if (!rst_n) begin
            bit_count  <= '0;
            word_count <= '0;
        end else begin
            bit_count <= bit_count + 1'b1;
            if (word_end && word_count != FIRST_WORD - 1)
                word_count <= word_count + 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Combs at the word rate
    // -----------------------------------------------------------------------

    logic signed [WIDTH-1:0]       delay1, delay2, delay3;
    logic signed [WIDTH-1:0]       comb1, comb2, comb3;
    logic signed [WIDTH-SHIFT-1:0] scaled;
    logic signed [15:0]            saturated;

    assign comb1  = sum3 - delay1;
    assign comb2  = comb1 - delay2;
    assign comb3  = comb2 - delay3;
    assign scaled = comb3 >>> SHIFT;

    assign saturated = (scaled > MAXIMUM) ? MAXIMUM
                     : (scaled < MINIMUM) ? MINIMUM
                     : scaled[15:0];

    always_ff @(posedge clk_bit or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= word_end && word_count == FIRST_WORD - 1;
            if (word_end) begin
                delay1 <= sum3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= saturated;
            end
        end
    end

endmodule
