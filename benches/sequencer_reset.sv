// Reset test of the wake logic and sequencer: no unknown output once pd has been asserted.
`timescale 1ns/1ps

module sequencer_reset;

    localparam real CLOCK_PERIOD = 1000.0;    // ns, 1 MHz
    localparam real SAMPLE_STEP  = 50.0;      // ns

    logic clk = 1'b0;
    logic pd  = 1'bx;
    logic en;
    logic rst;
    logic ready;

    logic counting = 1'b0;
    int   samples  = 0;
    int   unknown  = 0;

    thz_control dut (
        .clk   (clk),
        .pd    (pd),
        .en    (en),
        .rst   (rst),
        .ready (ready)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // SAMPLING
    // Every port of both blocks is sampled, the switched domain's too.
    task automatic sample_one(input string name, input logic value);
        samples++;
        if ($isunknown(value)) begin
            unknown++;
            $display("unknown %0t %s %b", $time, name, value);
        end
    endtask

    always #(SAMPLE_STEP) if (counting) begin
        sample_one("en", en);
        sample_one("rst", rst);
        sample_one("ready", ready);
        sample_one("clk_seq", dut.clk_seq);
        sample_one("rstn_seq", dut.rstn_seq);
        sample_one("en_seq", dut.en_seq);
        sample_one("rst_seq", dut.rst_seq);
        sample_one("ready_seq", dut.ready_seq);
    end

    // STIMULUS
    // pd and the logic start unknown, as while the supplies ramp, and that
    // time is not counted. Sampling starts 1 ns after pd is asserted.
    initial begin
        #(3 * CLOCK_PERIOD + 130.0);
        pd = 1'b1;
        #1.0;
        counting = 1'b1;

        #(5 * CLOCK_PERIOD + 250.0);
        pd = 1'b0;
        #(25 * CLOCK_PERIOD);

        pd = 1'b1;
        #(5 * CLOCK_PERIOD);

        $display("summary samples=%0d unknown=%0d", samples, unknown);
        $finish;
    end

endmodule
