// Switched power-up sequencer: off, bias, settle, then ready.
module thz_sequencer #(
    parameter int BIAS_CYCLES   = 8,
    parameter int SETTLE_CYCLES = 6
) (
    input  logic clk,
    input  logic rstn,        // from the wake synchroniser, released synchronously
    output logic en,
    output logic rst,
    output logic ready
);

    // The state path below is drawn for these counts, so other values are
    // refused at elaboration rather than counted wrongly.
    if (BIAS_CYCLES != 8 || SETTLE_CYCLES != 6) begin : counts_check
        $error("thz_sequencer: the state path is drawn for 8 bias and 6 settle cycles");
    end

    logic [3:0] count;
    logic [3:0] count_next;

    // STATE PATH
    // A Gray path through all sixteen codes: one bit changes on every edge.
    // Off is 0000, bias the seven other codes with count[3] low and then 1111,
    // settle the six codes from 1110 to 1010, and ready 1000, where it stays.
    always_comb begin
        case (count)
            4'b0000: count_next = 4'b0001;
            4'b0001: count_next = 4'b0011;
            4'b0011: count_next = 4'b0010;
            4'b0010: count_next = 4'b0110;
            4'b0110: count_next = 4'b0100;
            4'b0100: count_next = 4'b0101;
            4'b0101: count_next = 4'b0111;
            4'b0111: count_next = 4'b1111;
            4'b1111: count_next = 4'b1110;
            4'b1110: count_next = 4'b1100;
            4'b1100: count_next = 4'b1101;
            4'b1101: count_next = 4'b1001;
            4'b1001: count_next = 4'b1011;
            4'b1011: count_next = 4'b1010;
            default: count_next = 4'b1000;
        endcase
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            count <= '0;
        else
            count <= count_next;
    end

    // STATE DECODE
    // en, rst and ready drive analog switches and must never glitch. Only one
    // bit of count moves on an edge, and each decode takes every bit through
    // one path only, so no output can pulse. Synthesis would restructure the
    // decodes, so the gates are instantiated kit cells.
    logic settled_low;        // count[2:0] is not 111
    logic low_clear;          // count[2:0] is 000

`ifdef SYNTHESIS
    sg13g2_or4_1   decode_en     (.X(en), .A(count[3]), .B(count[2]), .C(count[1]), .D(count[0]));
    sg13g2_nand3_1 decode_settle (.Y(settled_low), .A(count[2]), .B(count[1]), .C(count[0]));
    sg13g2_nand2_1 decode_rst    (.Y(rst), .A(count[3]), .B(settled_low));
    sg13g2_nor3_1  decode_clear  (.Y(low_clear), .A(count[2]), .B(count[1]), .C(count[0]));
    sg13g2_and2_1  decode_ready  (.X(ready), .A(count[3]), .B(low_clear));
`else
    assign settled_low = ~&count[2:0];
    assign low_clear   = ~|count[2:0];
    assign en          = |count;
    assign rst         = ~(count[3] & settled_low);
    assign ready       = count[3] & low_clear;
`endif

endmodule
