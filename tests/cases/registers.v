// ============================================================================
// registers.v   register design for the Yosys mapping proof
// ============================================================================

module registers (
    input  wire       clk,
    input  wire       enable,
    input  wire [3:0] data,
    input  wire       falling_data,
    input  wire       latch_enable,
    input  wire       high_data,
    input  wire       low_data,
    input  wire       set_n,
    input  wire       reset_n,
    input  wire       async_data,
    output reg  [3:0] word,
    output reg        falling_bit,
    output reg        high_bit,
    output reg        low_bit,
    output reg        async_bit
);

    // rising-edge word with a shared enable
    always @(posedge clk)
        if (enable)
            word <= data;

    // falling-edge flop
    always @(negedge clk)
        falling_bit <= falling_data;

    // latches, transparent while the enable is high and while it is low
    always @*
        if (latch_enable)
            high_bit = high_data;

    always @*
        if (!latch_enable)
            low_bit = low_data;

    // asynchronous active-low set and reset, set wins
    always @(posedge clk or negedge set_n or negedge reset_n)
        if (!set_n)
            async_bit <= 1'b1;
        else if (!reset_n)
            async_bit <= 1'b0;
        else
            async_bit <= async_data;

endmodule
