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
    // A plain AND keeps the always-on clock load to one cell. The clock goes
    // to B, the bottom NMOS, so that a toggling clk charges no inner node from
    // vddd in power-down. When pd falls while clk is high, the gate passes a
    // runt edge, which the synchroniser's first stage may or may not catch.
`ifdef SYNTHESIS
    sg13g2_and2_1 clock_gate (.X(clk_seq), .A(awake), .B(clk));
`else
    assign clk_seq = clk & awake;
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
    assign en    = en_seq & awake;
    assign rst   = rst_seq & awake;
    assign ready = ready_seq & awake;

endmodule
