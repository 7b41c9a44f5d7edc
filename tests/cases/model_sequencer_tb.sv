// Sequencer trace for the model's sampling order
`timescale 1ns/1ps

module model_sequencer_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic src_hi, src_lo, rst_int, win, sel_ref, sel_in, frame, gain13_q, short_q;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .short_in(1'b0), .gain13_in(1'b0),
        .src_hi(src_hi), .src_lo(src_lo), .rst_int(rst_int), .win(win), .sel_ref(sel_ref),
        .sel_in(sel_in), .frame(frame), .gain13_q(gain13_q), .short_q(short_q)
    );

    // 500 kHz clock
    always #1000 clk = ~clk;

    // print each half in its middle: half, src_hi, src_lo, rst_int, win, frame
    initial begin
        #2500 rst_n = 1'b1;
        repeat (600) begin
            @(posedge clk) #500 $display("H %0d %0d %0d %0d %0d", src_hi, src_lo, rst_int, win, frame);
            @(negedge clk) #500 $display("L %0d %0d %0d %0d %0d", src_hi, src_lo, rst_int, win, frame);
        end
        $finish;
    end
endmodule
