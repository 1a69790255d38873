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

    // Count 0 is off, the first edge after release enters bias.
    localparam int SETTLE_START = 1 + BIAS_CYCLES;
    localparam int READY_START  = SETTLE_START + SETTLE_CYCLES;
    localparam int WIDTH        = $clog2(READY_START + 1);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // COUNTER
    assign count_next = (count == WIDTH'(READY_START)) ? count : count + 1'b1;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            count <= '0;
        else
            count <= count_next;
    end

    // STATE DECODE
    // The outputs are registered from the next count so that en, rst and
    // ready never glitch on the analog switches they drive.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            en    <= 1'b0;
            rst   <= 1'b1;
            ready <= 1'b0;
        end else begin
            en    <= 1'b1;
            rst   <= count_next < WIDTH'(SETTLE_START);
            ready <= count_next == WIDTH'(READY_START);
        end
    end

endmodule
