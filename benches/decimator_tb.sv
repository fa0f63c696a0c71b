// ---------------------------------------------------------------------------
// decimator_tb.sv    Decimator behind a model of the clock generator's reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_tb (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        q_high,
    input  logic        q_low,
    output logic        clk_bit,
    output logic        rst_b,
    output logic [15:0] data,
    output logic        valid
);

    logic sleep, request, sync1, rst_int, div;

    // -----------------------------------------------------------------------
    // Sleep latch and reset request
    // -----------------------------------------------------------------------

    // Set while en is low, cleared only while rst_n is low with en high
    always @*
        if (!en)
            sleep = 1'b1;
        else if (!rst_n)
            sleep = 1'b0;

    assign request = !rst_n || !en || sleep;

    // -----------------------------------------------------------------------
    // Reset synchronizer and divider
    // -----------------------------------------------------------------------

    // Set at once by the request, cleared on the second falling clk edge
    // after it ends
    always @(negedge clk or posedge request)
        if (request)
            {sync1, rst_int} <= 2'b11;
        else
            {sync1, rst_int} <= {1'b0, sync1};

    // Reset holds div high, which is phase 1, so clk_bit stops low
    always @(posedge clk or posedge rst_int)
        if (rst_int)
            div <= 1'b1;
        else
            div <= !div;

    assign clk_bit = !div;
    assign rst_b   = !rst_int;

    // -----------------------------------------------------------------------
    // Decimator
    // -----------------------------------------------------------------------

    decimator dut (
        .clk_bit (clk_bit),
        .rst_n   (rst_b),
        .q_high  (q_high),
        .q_low   (q_low),
        .data    (data),
        .valid   (valid)
    );

endmodule
