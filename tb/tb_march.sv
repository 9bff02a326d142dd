`timescale 1ns/1ps

// the corner: iverilog -DCORNER='"ss_hot"' (Icarus binds no parameter into a string parameter)
`ifndef CORNER
`define CORNER "tt"
`endif

module tb_march;
    localparam int NACC  = 1280;    // 2 settings x 2 backgrounds x 10 x 32
    localparam int BOUND = 1300;    // cycles, start to done: 1280 accesses, 8 idle, drain

    logic       clk = 1'b0, rst_n, start = 1'b0;
    logic       ce, we, speed;
    logic [4:0] a;
    logic [7:0] d, q;
    logic       done, fail, fail_speed;
    logic [4:0] fail_addr;

    int failures = 0;

    always #5 clk = ~clk;

    march_cm eng (
        .clk, .rst_n, .start,
        .mem_ce(ce), .mem_we(we), .mem_speed(speed), .mem_a(a), .mem_d(d), .mem_q(q),
        .done, .fail, .fail_addr, .fail_speed);

    tittle_ram #(.CORNER(`CORNER)) ram (
        .CLK(clk), .CE(ce), .WE(we), .SPEED(speed), .SLEEP(1'b0), .A(a), .D(d), .Q(q));

    task automatic miss(input string what);
        failures++;
        $display("miss at %0t: %s", $realtime, what);
    endtask

    // ---- reference March C- stream ----
    logic       r_we [NACC];
    logic [4:0] r_a  [NACC];
    logic [7:0] r_d  [NACC];
    logic       r_sp [NACC];

    function automatic logic [7:0] bgword(input int b, input logic [4:0] w, input int pol);
        logic [7:0] x;
        x = b ? {~w[2:0], w} : 8'h00;
        return pol ? ~x : x;
    endfunction

    // March C-: w0; r0,w1; r1,w0; r0,w1 down; r1,w0 down; r0 (op: 0 r0, 1 r1, 2 w0, 3 w1, -1 none)
    function automatic int march_op(input int e, input int k);
        case (e)
            0: return k ? -1 : 2;
            1: return k ?  3 : 0;
            2: return k ?  2 : 1;
            3: return k ?  3 : 0;
            4: return k ?  2 : 1;
            default: return k ? -1 : 0;
        endcase
    endfunction

    initial begin : build_ref
        int n, op;
        logic [4:0] w;
        n = 0;
        for (int s = 0; s < 2; s++)
            for (int b = 0; b < 2; b++)
                for (int e = 0; e < 6; e++)
                    for (int i = 0; i < 32; i++)
                        for (int k = 0; k < 2; k++) begin
                            op = march_op(e, k);
                            w  = (e == 3 || e == 4) ? 5'(31 - i) : 5'(i);
                            if (op >= 0) begin
                                if (n < NACC) begin
                                    r_we[n] = op[1];
                                    r_a[n]  = w;
                                    r_d[n]  = bgword(b, w, op[0]);
                                    r_sp[n] = s[0];
                                end
                                n++;
                            end
                        end
        if (n != NACC) miss($sformatf("reference holds %0d accesses", n));
    end

    // ---- watch the macro's pins ----
    bit         watch = 0;      // compare with the reference
    bit         free = 0;       // the run cut by a reset
    int         stray = 0;      // accesses outside a run
    int         idx;            // accesses seen
    int         nrd [2][2], nwr [2][2], ndown [2][2], nup [2][2];   // [speed][background]
    int         seq_miss, q_miss, late_slow;
    int         cls;            // background of the last write
    logic [7:0] shadow [32];
    logic       prev_ce = 1'b0, prev_rd = 1'b0, sp_moved = 1'b0, seen_fast;
    logic [4:0] prev_a;
    logic [7:0] q_exp;
    int         prev_idx;

    task automatic clear_counts;
        idx = 0; seq_miss = 0; q_miss = 0; late_slow = 0; cls = 0; seen_fast = 0; prev_idx = -1;
        for (int s = 0; s < 2; s++)
            for (int b = 0; b < 2; b++) begin
                nrd[s][b] = 0; nwr[s][b] = 0; ndown[s][b] = 0; nup[s][b] = 0;
            end
    endtask

    always @(posedge clk) begin
        // the read of the last edge: Q against what was written
        if (watch && prev_rd && q !== q_exp) q_miss++;
        prev_rd = 1'b0;
        if (sp_moved && ce !== 1'b0) miss("SPEED moved in the cycle before an access");
        sp_moved = 1'b0;
        if (!watch && !free && ce !== 1'b0) stray++;
        if (watch && ce === 1'b1) begin
            if (idx < NACC) begin
                // D: the word on a write, its complement on a read (review R10)
                if (we !== r_we[idx] || a !== r_a[idx] || speed !== r_sp[idx]
                    || d !== (r_we[idx] ? r_d[idx] : ~r_d[idx])) begin
                    if (seq_miss < 5)
                        $display("miss at %0t: access %0d is we=%b a=%0d d=%h speed=%b, not we=%b a=%0d d=%h speed=%b",
                                 $time, idx, we, a, d, speed, r_we[idx], r_a[idx],
                                 r_we[idx] ? r_d[idx] : ~r_d[idx], r_sp[idx]);
                    seq_miss++;
                end
            end
            if (we === 1'b1) cls = (d == 8'h00 || d == 8'hff) ? 0 : 1;
            if (speed === 1'b1) seen_fast = 1'b1;
            if (speed === 1'b0 && seen_fast) late_slow++;
            if (speed === 1'b0 || speed === 1'b1) begin
                if (we === 1'b1) nwr[speed][cls]++; else nrd[speed][cls]++;
                if (prev_idx >= 0 && a == prev_a - 5'd1 && prev_a != 5'd0) ndown[speed][cls]++;
                if (prev_idx >= 0 && a == prev_a + 5'd1 && prev_a != 5'd31) nup[speed][cls]++;
            end
            if (we === 1'b1) shadow[a] = d;
            else begin prev_rd = 1'b1; q_exp = shadow[a]; end
            prev_a = a; prev_idx = idx;
            idx++;
        end
        prev_ce = ce;
    end

    // SPEED only while CE = 0, with the last edge idle
    logic sp_last = 1'bx;
    always @(speed) begin
        if ((^sp_last) !== 1'bx && speed !== sp_last) begin
            if (ce !== 1'b0 || prev_ce !== 1'b0) miss("SPEED moved with CE = 1 at the pins or at the last edge");
            sp_moved = 1'b1;
        end
        sp_last = speed;
    end

    // ---- the macro's pins: 0.5 ns of setup and hold at every CLK rise ----
    int      pin_t = 0;
    realtime t_chg = -1.0e9, t_rise = -1.0e9;
    always @(ce, we, speed, a, d) begin
        t_chg = $realtime;
        if (t_chg - t_rise < 0.5) pin_t++;
    end
    always @(posedge clk) begin
        t_rise = $realtime;
        if (t_rise - t_chg < 0.5) pin_t++;
    end

    // ---- no unknown on the engine's outputs from the first reset on ----
    int xz = 0;
    always @(clk) if ($time > 0 && (^{ce, we, speed, a, d, done, fail, fail_addr, fail_speed}) === 1'bx) begin
        if (xz < 3) $display("miss at %0t: unknown engine output: ce=%b we=%b speed=%b a=%b d=%b done=%b fail=%b fail_addr=%b fail_speed=%b",
                              $realtime, ce, we, speed, a, d, done, fail, fail_addr, fail_speed);
        xz++;
    end

    task automatic check_reset(input string when);
        if ({ce, we, speed, a, d, done, fail, fail_addr, fail_speed} !== '0)
            miss($sformatf("engine outputs after reset (%s): ce=%b we=%b speed=%b a=%b d=%b done=%b fail=%b fail_addr=%b fail_speed=%b",
                           when, ce, we, speed, a, d, done, fail, fail_addr, fail_speed));
    endtask

    // one run from start to done, then ten idle cycles
    task automatic run(input string name);
        int cyc = 0;
        clear_counts();
        watch = 1;
        @(posedge clk); #1 start = 1'b1;
        @(posedge clk); #1 start = 1'b0;
        while (done !== 1'b1 && cyc < BOUND + 100) begin @(posedge clk); cyc++; end
        if (cyc > BOUND) miss($sformatf("%s: done after %0d cycles (bound %0d)", name, cyc, BOUND));
        else $display("%s: done after %0d cycles", name, cyc);
        repeat (10) @(posedge clk);
        watch = 0;
        if (idx != NACC) miss($sformatf("%s: %0d accesses, not %0d", name, idx, NACC));
        if (seq_miss) miss($sformatf("%s: %0d accesses off the March C- order", name, seq_miss));
        if (late_slow) miss($sformatf("%s: %0d accesses in SAFE after FAST", name, late_slow));
        for (int s = 0; s < 2; s++)
            for (int b = 0; b < 2; b++) begin
                if (nrd[s][b] != 160 || nwr[s][b] != 160)
                    miss($sformatf("%s: speed %0d background %0d: %0d reads, %0d writes, not 160 each",
                                   name, s, b, nrd[s][b], nwr[s][b]));
                if (ndown[s][b] != 62 || nup[s][b] != 124)
                    miss($sformatf("%s: speed %0d background %0d: %0d down and %0d up steps, not 62 and 124",
                                   name, s, b, ndown[s][b], nup[s][b]));
            end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // reset from time zero: outputs known before any edge
        rst_n = 1'b0;
        #1 check_reset("no edge yet");
        repeat (3) @(posedge clk);
        #1 check_reset("three edges");
        @(negedge clk); #2 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 check_reset("released, idle");

        // a good macro: passes in both settings
        run("good");
        if (fail !== 1'b0) miss($sformatf("good: fail = %b at address %0d", fail, fail_addr));
        if (q_miss) miss($sformatf("good: %0d reads of Q off the written word", q_miss));

        // reset in the middle of a run, away from the edges
        free = 1;
        @(posedge clk); #1 start = 1'b1;
        @(posedge clk); #1 start = 1'b0;
        repeat (400) @(posedge clk);
        #6 rst_n = 1'b0;
        #1 check_reset("mid-run");
        repeat (2) @(posedge clk);
        #1 check_reset("mid-run, two edges");
        @(negedge clk); #2 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1 check_reset("mid-run, released");
        free = 0;

        // a broken macro: word 13 bit 2 stuck at 0
        stick(1'b1);
        run("stuck");
        if (fail !== 1'b1 || fail_addr !== 5'd13 || fail_speed !== 1'b0)
            miss($sformatf("stuck: fail = %b, fail_addr = %0d, fail_speed = %b, not 1, 13, 0",
                           fail, fail_addr, fail_speed));
        if (q_miss == 0) miss("stuck: the stuck bit never showed at Q");
        stick(1'b0);

        if (xz) miss($sformatf("%0d clock edges with an unknown engine output", xz));
        if (stray) miss($sformatf("%0d accesses outside a run", stray));
        if (pin_t) miss($sformatf("%0d pin changes within 0.5 ns of a CLK rise", pin_t));
        $display("failures = %0d", failures);
        $finish;
    end

    // ---- the stuck bit: word 13 bit 2 ----
    // Icarus forces no word of an unpacked array: the bit is cleared again after each write
    logic stuck = 1'b0;
    always @(ram.mem[13]) if (stuck && ram.mem[13][2] !== 1'b0) ram.mem[13][2] = 1'b0;
    task automatic stick(input logic on);
        stuck = on;
        if (on) ram.mem[13][2] = 1'b0;
    endtask

endmodule
