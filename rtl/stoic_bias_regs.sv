`timescale 1ns / 1ps

// Serial register for set B's codes (SPI mode 0, 16-bit frames, MSB first). SDI is shifted in on
// each rising SCK while CSB is low, and PCODE takes the shifted word at the rising CSB only when the
// frame had exactly 16 rising edges, so short, long and empty frames leave it alone. SDO reads back
// the PCODE held before the frame, MSB first, changing on the falling SCK. RSTN low sets k = 4 on
// every output (PCODE = 16'h4444).
module stoic_bias_regs (
    input  logic        SCK,
    input  logic        SDI,
    input  logic        CSB,
    input  logic        RSTN,
    output logic        SDO,
    output logic [15:0] PCODE
);

    localparam logic [15:0] RESET_CODE = 16'h4444;
    localparam logic [4:0]  FRAME_EDGES = 5'd16;
    localparam logic [4:0]  EDGE_LIMIT = 5'd17;

    logic        frame_clear_n;
    logic        in_frame;
    logic [4:0]  edge_count;
    logic [15:0] shift;
    logic [3:0]  sent;

    assign frame_clear_n = RSTN & ~CSB;

    // The edge count is restarted by the first rising SCK of a frame rather than cleared by CSB.
    // That way it holds still through the rising CSB that samples it, and there is no race between
    // the apply and a clear on the same edge.
    always_ff @(posedge SCK or negedge frame_clear_n) begin
        if (!frame_clear_n)
            in_frame <= 1'b0;
        else
            in_frame <= 1'b1;
    end

    // write side
    always_ff @(posedge SCK or negedge RSTN) begin
        if (!RSTN) begin
            edge_count <= 5'd0;
            shift <= 16'd0;
        end else begin
            shift <= {shift[14:0], SDI};
            if (!in_frame)
                edge_count <= 5'd1;
            else if (edge_count != EDGE_LIMIT)
                edge_count <= edge_count + 5'd1;
        end
    end

    // apply at the end of the frame
    always_ff @(posedge CSB or negedge RSTN) begin
        if (!RSTN)
            PCODE <= RESET_CODE;
        else if (edge_count == FRAME_EDGES)
            PCODE <= shift;
    end

    // read-back side
    always_ff @(negedge SCK or negedge frame_clear_n) begin
        if (!frame_clear_n)
            sent <= 4'd0;
        else
            sent <= sent + 4'd1;
    end

    assign SDO = PCODE[4'd15 - sent];

endmodule
