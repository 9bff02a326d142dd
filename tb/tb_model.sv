`timescale 1ns/1ps

// the corner: iverilog -DCORNER='"ss_hot"'
`ifndef CORNER
`define CORNER "tt"
`endif

// the timed model's own behaviour: data, Q holding, X on every broken access
module tb_model;
  logic clk = 0, ce = 0, we = 0, speed = 1, sleep = 0;
  logic [4:0] a = 0;
  logic [7:0] d = 0;
  wire  [7:0] q;
  int   misses = 0;
  realtime te, tq;

  tittle_ram #(.CORNER(`CORNER)) ram (.CLK(clk), .CE(ce), .WE(we), .SPEED(speed),
                                     .SLEEP(sleep), .A(a), .D(d), .Q(q));

  always @(posedge clk) te = $realtime;
  always @(q) tq = $realtime;

  // one 10 ns cycle; inputs move 5 ns before the edge unless skew says otherwise
  task automatic cycle(input logic c, w, input logic [4:0] ad, input logic [7:0] dd,
                       input realtime skew = 5.0);
    #(5.0 - skew);
    ce = c; we = w; a = ad; d = dd;
    #(skew) clk = 1;
    #5 clk = 0;
  endtask

  task automatic expect_q(input logic [7:0] want, input string what);
    if (q !== want) begin
      $display("miss: %s: Q = %h, expected %h", what, q, want);
      misses++;
    end
  endtask

  initial begin
    #40;
    cycle(1, 1, 3, 8'h3c);
    cycle(1, 1, 4, 8'hc3);
    cycle(1, 0, 3, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h3c, "read back");
    if (tq - (te - 10) < 1.0 || tq - (te - 10) > 4.5) begin
      $display("miss: access %0.3f ns", tq - (te - 10));
      misses++;
    end
    cycle(1, 1, 4, 8'h00);                              // write: Q holds
    expect_q(8'h3c, "Q through a write");
    sleep = 1;
    cycle(1, 0, 4, 0);                                  // ignored in SLEEP
    expect_q(8'h3c, "Q in SLEEP");
    #5 sleep = 0;
    cycle(1, 0, 4, 0);                                  // within t_wake: X
    expect_q('x, "read within t_wake");
    #40;
    cycle(1, 0, 3, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h3c, "read after t_wake");
    cycle(1, 0, 5'bx, 0);                               // unknown address
    cycle(0, 0, 0, 0);
    expect_q('x, "read of an unknown address");
    cycle(1, 0, 3, 0, 0.3);                             // setup 0.3 ns
    cycle(0, 0, 0, 0);
    expect_q('x, "read with 0.3 ns of setup");
    fork                                                // hold 0.3 ns
      cycle(1, 0, 3, 0);
      #5.3 a = 4;
    join
    cycle(0, 0, 0, 0);
    expect_q('x, "read with 0.3 ns of hold");
    fork                                                // SPEED moved in an access
      cycle(1, 0, 3, 0);
      #6 speed = 0;
    join
    cycle(0, 0, 0, 0);
    expect_q('x, "read with SPEED moving");
    cycle(0, 0, 0, 0);
    cycle(1, 0, 3, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h3c, "SAFE read");
    cycle(1, 1, 3, 8'h5a, 0.3);                         // write with 0.3 ns of setup: word X
    cycle(1, 0, 3, 0);
    cycle(0, 0, 0, 0);
    expect_q('x, "word written with 0.3 ns of setup");
    cycle(1, 1'bx, 4, 8'h77);                           // unknown WE: word X
    cycle(1, 0, 4, 0);
    cycle(0, 0, 0, 0);
    expect_q('x, "word written with WE unknown");
    // edges that may or may not be accesses (review R8)
    cycle(1, 1, 6, 8'h81);
    cycle(1, 1, 7, 8'h42);
    cycle(1, 1, 9, 8'h99);
    cycle(1, 0, 7, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h42, "word 7 before the CE cases");
    fork                                                // CE falls 0.3 ns before a write's edge
      cycle(1, 1, 6, 8'h7e);
      #4.7 ce = 0;
    join
    expect_q(8'h42, "Q through a write that CE left 0.3 ns before its edge");
    cycle(1, 0, 6, 0);
    cycle(0, 0, 0, 0);
    expect_q('x, "word 6 after CE fell 0.3 ns before a write's edge");
    cycle(1, 0, 9, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h99, "word 9 after CE fell before a write's edge");
    fork                                                // CE rises 0.3 ns after an idle edge
      cycle(0, 1, 7, 8'hbd);
      #5.3 ce = 1;
    join
    expect_q(8'h99, "Q after CE rose 0.3 ns after an idle edge, WE = 1");
    cycle(1, 0, 7, 0);
    cycle(0, 0, 0, 0);
    expect_q('x, "word 7 after CE rose 0.3 ns after an idle edge, WE = 1");
    cycle(1, 0, 9, 0);
    cycle(0, 0, 0, 0);
    fork                                                // the same with WE = 0: Q X, word kept
      cycle(0, 0, 9, 0);
      #5.3 ce = 1;
    join
    expect_q('x, "Q after CE rose 0.3 ns after an idle edge, WE = 0");
    speed = 0;
    cycle(0, 0, 0, 0);
    cycle(1, 0, 9, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h99, "SAFE read of word 9 on a 10 ns cycle");
    cycle(1, 1, 8, 8'ha5);
    #5 ce = 1; we = 0; a = 9;                           // SAFE reads on a 3 ns cycle
    repeat (4) begin
      #1.5 clk = 1;
      #1.5 clk = 0;
    end
    ce = 0;
    #20;
    expect_q('x, "SAFE reads on a 3 ns cycle");
    cycle(0, 0, 0, 0);
    cycle(1, 0, 9, 0);
    cycle(0, 0, 0, 0);
    expect_q(8'h99, "SAFE read of word 9 on a 10 ns cycle after them");
    $display("failures = %0d", misses);
    $finish;
  end
endmodule
