// tittle-ram timed model: 32 x 8, one access per CLK rise, Q valid t_access after a read.
`timescale 1ns/1ps

module tittle_ram #(parameter string CORNER = "tt") (
    input  logic       CLK, CE, WE, SPEED, SLEEP,
    input  logic [4:0] A,
    input  logic [7:0] D,
    output logic [7:0] Q);

  `include "delays.svh"

  localparam realtime T_SETUP = 0.5;    // every sampled input, every corner
  localparam realtime T_HOLD  = 0.5;
  localparam realtime T_WAKE  = 30.0;   // SLEEP falling to the first access
  localparam realtime T_CYCLE = 10.0;   // access edge to access edge
  localparam realtime T_TICK  = 0.001;  // realtime differences of whole cycles may round below them

  // t_access = CLK->GO + GO->WLEN (decoder replica) + WLEN->SAE (by SPEED) + SAE->DOUT + DOUT->Q
  function automatic realtime t_access(input bit fast);
    return t_clk_go(CORNER, fast) + t_go_wlen(CORNER, fast) + t_wlen_sae(CORNER, fast)
         + t_sae_dout(CORNER, fast) + t_dout_q(CORNER, fast);
  endfunction

  logic [7:0] mem [0:31];
  realtime t_in, t_ce, t_spd, t_wake;   // last change of a sampled input, of CE, of SPEED; SLEEP fall
  realtime t_edge;                      // the last edge that was or may have been an access
  realtime t_clk;                       // the last CLK rise while awake
  logic    busy;                        // a read in flight (SPEED must hold)
  logic    ce_in;                       // CE as last seen
  logic    we_c, spd_c;                 // WE, SPEED, A at the last CLK rise
  logic [4:0] a_c;

  initial begin
    if (t_access(1'b1) < 0.0 && t_access(1'b0) < 0.0)
      $fatal(1, "tittle_ram: no delays for corner %s", CORNER);
    t_in = -1.0e9; t_ce = -1.0e9; t_spd = -1.0e9; t_wake = -1.0e9; t_edge = -1.0e9;
    t_clk = -1.0e9; busy = 1'b0;
    Q = 'x;
  end

  always @(CE, WE, A, D) begin
    t_in = $realtime;
    if (CE !== ce_in) t_ce = $realtime;
    ce_in = CE;
    if ($realtime - t_clk < T_HOLD && t_edge == t_clk)
      $display("%t tittle_ram: hold violated", $realtime);
    else if ($realtime - t_clk < T_HOLD && t_ce == $realtime) begin
      $display("%t tittle_ram: CE moved in the hold window of an idle edge", $realtime);
      t_edge = t_clk;                   // that edge may have been an access
      fork
        unsure(we_c, spd_c, a_c, t_clk);
      join_none
    end
  end
  always @(SPEED) begin
    t_spd = $realtime;
    if (busy) $display("%t tittle_ram: SPEED changed during an access", $realtime);
  end
  always @(negedge SLEEP) t_wake = $realtime;

  // one access: the hold window, then the write, or Q after t_access. $isunknown takes one
  // vector at a time: Icarus 13 calls a known concatenation unknown
  task automatic access(input logic we, fast, input logic [4:0] a, input logic [7:0] d,
                        input realtime te, input logic bad);
    #(T_HOLD);
    bad = bad || (t_in >= te);          // an input moved inside the hold window
    if (we === 1'b1 || $isunknown(we)) begin
      if ($isunknown(a) || (bad && $isunknown(we))) foreach (mem[i]) mem[i] = 'x;
      else mem[a] = (bad || $isunknown(we)) ? 'x : d;
    end
    if (we !== 1'b1) begin
      if (t_access(fast === 1'b0 ? 1'b0 : 1'b1) < 0.0)
        $fatal(1, "tittle_ram: no delays for corner %s in this setting", CORNER);
      busy = 1'b1;
      #(($isunknown(fast) ? t_access(1'b1) : t_access(fast)) - T_HOLD);
      busy = 1'b0;
      bad = bad || $isunknown(a) || $isunknown(fast) || (t_spd >= te) || (t_edge != te);
      Q = bad ? 'x : mem[a];
    end
  endtask

  // an edge that may or may not have been an access: the word X unless WE = 0, Q X unless WE = 1
  task automatic unsure(input logic we, fast, input logic [4:0] a, input realtime te);
    if (we !== 1'b0) begin
      if ($isunknown(a)) foreach (mem[i]) mem[i] = 'x;
      else mem[a] = 'x;
    end
    if (we !== 1'b1) begin
      #(te + t_access(fast !== 1'b0) - $realtime);
      Q = 'x;
    end
  endtask

  always @(posedge CLK) begin
    logic bad, ce, soon;
    ce   = ($realtime - t_ce < T_SETUP) ? 1'bx : CE;   // CE moved in the setup window
    bad  = ($realtime - t_in < T_SETUP);
    soon = ($realtime - t_edge < T_CYCLE - T_TICK);
    if (bad && ce !== 1'b0) $display("%t tittle_ram: setup violated", $realtime);
    if (SLEEP !== 1'b1) begin
      t_clk = $realtime;
      we_c = WE; spd_c = SPEED; a_c = A;
    end
    if (SLEEP !== 1'b1 && ce !== 1'b0) begin
      if (soon) $display("%t tittle_ram: access within %0.1f ns of the last", $realtime, T_CYCLE);
      t_edge = $realtime;               // an access's edge: its hold window opens
      bad = bad || soon || ($realtime - t_wake < T_WAKE) || $isunknown(ce) || $isunknown(SLEEP);
      fork
        access(WE, SPEED, A, D, t_edge, bad);
      join_none
    end
  end
endmodule
