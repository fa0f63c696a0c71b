// ---------------------------------------------------------------------------
// decimator_reset.sv    Unknown outputs after reset with clk_bit held still
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_reset;

    logic        clk_bit = 1'b0;
    logic        rst_n   = 1'b1;
    logic        q_high  = 1'b1;
    logic        q_low   = 1'b1;
    logic [15:0] data;
    logic        valid;

    int unsigned unknown = 0;

    decimator dut (
        .clk_bit (clk_bit),
        .rst_n   (rst_n),
        .q_high  (q_high),
        .q_low   (q_low),
        .data    (data),
        .valid   (valid)
    );

    function automatic int unsigned unknown_bits(input logic [16:0] value);
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if ($isunknown(value[bit_index]))
                unknown_bits++;
    endfunction

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    // The outputs start unknown, since the decimator has no initial values,
    // so the count before reset shows that the test can see them.
    initial begin
        #100;
        $display("unknown before reset = %0d", unknown_bits({valid, data}));

        rst_n = 1'b0;
        #100;
        unknown += unknown_bits({valid, data});
        $display("unknown in reset = %0d", unknown_bits({valid, data}));

        rst_n = 1'b1;
        #100;
        unknown += unknown_bits({valid, data});
        $display("unknown after release = %0d", unknown_bits({valid, data}));

        $display("unknown_outputs = %0d", unknown);
        $display("reset test finished");
        $finish;
    end

endmodule
