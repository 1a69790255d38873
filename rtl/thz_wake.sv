// Always-on wake logic: gated clock, reset synchroniser and output isolation.
module thz_wake (
    input  logic clk,
    input  logic pd,          // power-down, active high, asynchronous
    input  logic en_seq,
    input  logic rst_seq,
    input  logic ready_seq,
    output logic clk_seq,
    output logic rstn_seq,
    output logic en,
    output logic rst,
    output logic ready
);

    logic       awake;
    logic [1:0] sync;

    assign awake = ~pd;

    // CLOCK GATE
    // The gate holds clk_seq high in power-down, so releasing pd never makes
    // a rising edge. The first edge the synchroniser sees is then always the
    // next full clk edge, and a release just after a rising edge is the
    // slowest case rather than a race against a runt pulse. pd goes to A, the
    // top PMOS, so that a toggling clk charges no inner node in power-down.
`ifdef SYNTHESIS
    sg13g2_or2_1 clock_gate (.X(clk_seq), .A(pd), .B(clk));
`else
    assign clk_seq = clk | pd;
`endif

    // RESET SYNCHRONISER
    // The first stage samples awake rather than a constant, so the always-on
    // domain needs no tie cell.
    always_ff @(posedge clk_seq or posedge pd) begin
        if (pd)
            sync <= 2'b00;
        else
            sync <= {sync[0], awake};
    end

    assign rstn_seq = sync[1];

    // ISOLATION
    // The switched-domain inputs sag through mid-supply after the header
    // opens, so each goes only to the B input of an and2, whose PMOS is then
    // shorted by the A PMOS and whose NMOS is in series with the one that
    // awake cuts. Synthesis would otherwise map these gates to nor2b, whose
    // B_N input drives an inverter that conducts at mid-supply.
`ifdef SYNTHESIS
    sg13g2_and2_1 isolate_en    (.X(en),    .A(awake), .B(en_seq));
    sg13g2_and2_1 isolate_rst   (.X(rst),   .A(awake), .B(rst_seq));
    sg13g2_and2_1 isolate_ready (.X(ready), .A(awake), .B(ready_seq));
`else
    assign en    = en_seq & awake;
    assign rst   = rst_seq & awake;
    assign ready = ready_seq & awake;
`endif

endmodule
