// Wake logic and sequencer joined for the place-and-route flow.
module thz_control (
    input  logic clk,
    input  logic pd,          // power-down, active high, asynchronous
    output logic en,
    output logic rst,
    output logic ready
);

    logic clk_seq;
    logic rstn_seq;
    logic en_seq;
    logic rst_seq;
    logic ready_seq;

    // The flow puts both on one supply. In the pixel the sequencer sits on
    // the switched rail behind the header, which is outside this block.
    thz_wake wake (
        .clk       (clk),
        .pd        (pd),
        .en_seq    (en_seq),
        .rst_seq   (rst_seq),
        .ready_seq (ready_seq),
        .clk_seq   (clk_seq),
        .rstn_seq  (rstn_seq),
        .en        (en),
        .rst       (rst),
        .ready     (ready)
    );

    thz_sequencer sequencer (
        .clk   (clk_seq),
        .rstn  (rstn_seq),
        .en    (en_seq),
        .rst   (rst_seq),
        .ready (ready_seq)
    );

endmodule
