`timescale 1ns/1ps

// Input register and segment decoder of the DAC. The four MSBs of the code
// become 15 thermometer lines (line k is high while code[7:4] > k), the four
// LSBs pass straight to the binary groups of 1, 2, 4 and 8 units, and a ZERO
// line marks code 0. All lines leave from flip-flops loaded on the rising
// edge of clk, so decoder glitches never reach the switches. rst_n low clears
// the lines to code 0 at once and leaves sleep alone. en low clears them too
// and raises sleep, which powers the analog cells down. en high drops sleep at
// the next rising edge. After either, the lines hold code 0 (the keep-alive
// state) until the eighth edge with sleep low, which gives the reference time
// to settle before a code reaches the pin.
module shirova_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [7:0]  code,
    output logic [20:0] lines
);

    localparam logic [19:0] CODE_ZERO = 20'h80000;
    localparam logic [2:0]  SETTLED = 3'd7;

    logic [19:0] decoded;
    logic [19:0] segments;
    logic        sleep;
    logic        clear_n;
    logic [2:0]  wake_count;

    // thermometer, binary and zero lines
    for (genvar k = 0; k < 15; k++) begin : thermometer
        assign decoded[k] = code[7:4] > k;
    end
    assign decoded[18:15] = code[3:0];
    assign decoded[19] = code == 8'd0;

    assign clear_n = rst_n & en;

    // en is READY from the analog cells and rises with no relation to clk. A
    // rise too close to an edge can only put the wake-up off by one period,
    // because on the edge where sleep falls the segments take code 0 whether
    // or not their clear has been released.
    always @(posedge clk or negedge en) begin
        if (!en)
            sleep <= 1'b1;
        else
            sleep <= 1'b0;
    end

    // The gate line VGU starts from VSS after power-down and overshoots by up
    // to about 25 mV while the reference's cascode bias comes up, which would
    // put nearly twice full scale on the pin; the count keeps code 0 until
    // that has passed (about 5 us at ss_cold).
    always @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            wake_count <= 3'd0;
        else if (!sleep && wake_count != SETTLED)
            wake_count <= wake_count + 3'd1;
    end

    always @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            segments <= CODE_ZERO;
        else if (sleep || wake_count != SETTLED)
            segments <= CODE_ZERO;
        else
            segments <= decoded;
    end

    assign lines = {sleep, segments};

`ifndef SYNTHESIS
    // Apply a reset or power-down that is already low at time 0. d_cosim sets
    // its inputs before the register's processes first wait, so such a level
    // brings no negedge and the lines would stay unknown until the first clock.
    initial #0 begin
        if (rst_n === 1'b0 || en === 1'b0) begin
            segments = CODE_ZERO;
            wake_count = 3'd0;
        end
        if (en === 1'b0) sleep = 1'b1;
    end
`endif

endmodule
