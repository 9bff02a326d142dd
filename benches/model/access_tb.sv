// model_match, stage 3: the model's CLK-to-Q of a read (word 31 after word 30, every Q toggling)
`timescale 1ns/1ps

module access_tb;                      // -DCORNER='"tt"' -DFAST=1
  logic clk = 0, ce = 0, we = 0;
  logic [4:0] a = 0;
  logic [7:0] d = 0, q;
  realtime te, tq;

  tittle_ram #(.CORNER(`CORNER)) ram (.CLK(clk), .CE(ce), .WE(we), .SPEED(`FAST != 0), .SLEEP(1'b0),
                                    .A(a), .D(d), .Q(q));

  always @(posedge clk) te = $realtime;
  always @(q) tq = $realtime;

  task automatic cycle(input logic c, w, input logic [4:0] ad, input logic [7:0] dd);
    ce = c; we = w; a = ad; d = dd;     // inputs move 5 ns before the edge
    #5 clk = 1;
    #5 clk = 0;
  endtask

  initial begin
    #40;                                // past the model's wake window
    cycle(1, 1, 30, 8'h55);
    cycle(1, 1, 31, 8'haa);
    cycle(1, 0, 30, 0);
    cycle(1, 0, 31, 0);
    cycle(0, 0, 0, 0);
    if (q !== 8'haa || tq <= te - 10) $fatal(1, "model read wrong: %h", q);
    $display("t_model_ns = %0.4f", tq - (te - 10));
    // the stages as the model compiled them from model/delays.svh
    $display("clk_go_ns = %0.4f", ram.t_clk_go(`CORNER, `FAST != 0));
    $display("go_wlen_ns = %0.4f", ram.t_go_wlen(`CORNER, `FAST != 0));
    $display("wlen_sae_ns = %0.4f", ram.t_wlen_sae(`CORNER, `FAST != 0));
    $display("sae_dout_ns = %0.4f", ram.t_sae_dout(`CORNER, `FAST != 0));
    $display("dout_q_ns = %0.4f", ram.t_dout_q(`CORNER, `FAST != 0));
    $finish;
  end
endmodule
