`timescale 1ns/1ps

module march_cm (
    input  logic       clk, rst_n, start,
    output logic       mem_ce, mem_we, mem_speed,
    output logic [4:0] mem_a,
    output logic [7:0] mem_d,
    input  logic [7:0] mem_q,
    output logic       done, fail,
    output logic [4:0] fail_addr,
    output logic       fail_speed);

    typedef enum logic [1:0] {IDLE, GAP, RUN, DRAIN} phase_t;

    phase_t     phase;
    logic       pass;           // setting of this pass: 0 SAFE, 1 FAST
    logic       spd;            // setting driven
    logic       bg;             // 0 solid, 1 address-unique
    logic [2:0] elem;           // March element 0..5
    logic       op;             // 0 read, 1 write
    logic [4:0] cnt;            // address step
    logic [1:0] gcnt;           // idle cycles

    // element decode
    logic       down, two_op, is_wr, pol, run_start;
    logic [4:0] addr;
    logic [7:0] word;

    assign down      = (elem == 3'd3) || (elem == 3'd4);
    assign two_op    = (elem != 3'd0) && (elem != 3'd5);
    assign is_wr     = (elem == 3'd0) || (two_op && op);
    // w0; r0,w1; r1,w0; r0,w1; r1,w0; r0
    assign pol       = is_wr ? (elem == 3'd1 || elem == 3'd3) : (elem == 3'd2 || elem == 3'd4);
    assign addr      = down ? ~cnt : cnt;
    assign word      = (bg ? {~addr[2:0], addr} : 8'h00) ^ {8{pol}};
    assign run_start = (phase == IDLE) && start;

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            pass  <= 1'b0;
            spd   <= 1'b0;
            bg    <= 1'b0;
            elem  <= 3'd0;
            op    <= 1'b0;
            cnt   <= 5'd0;
            gcnt  <= 2'd0;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    phase <= GAP;
                    gcnt  <= 2'd0;
                    pass  <= 1'b0;
                    bg    <= 1'b0;
                    elem  <= 3'd0;
                    op    <= 1'b0;
                    cnt   <= 5'd0;
                    done  <= 1'b0;
                end
                // SPEED moves in the second of four idle cycles
                GAP: begin
                    gcnt <= gcnt + 2'd1;
                    if (gcnt == 2'd1) spd <= pass;
                    if (gcnt == 2'd3) phase <= RUN;
                end
                RUN: begin
                    if (two_op && !op) begin
                        op <= 1'b1;
                    end else begin
                        op  <= 1'b0;
                        cnt <= cnt + 5'd1;
                        if (cnt == 5'd31) begin
                            if (elem != 3'd5) begin
                                elem <= elem + 3'd1;
                            end else begin
                                elem <= 3'd0;
                                bg   <= ~bg;
                                gcnt <= 2'd0;
                                if (bg && !pass) begin
                                    pass  <= 1'b1;
                                    phase <= GAP;
                                end else if (bg) begin
                                    phase <= DRAIN;
                                end
                            end
                        end
                    end
                end
                // last read compared
                DRAIN: begin
                    gcnt <= gcnt + 2'd1;
                    if (gcnt == 2'd1) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

    // launch at the falling edge: 5 ns of setup and hold at the macro
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_ce    <= 1'b0;
            mem_we    <= 1'b0;
            mem_speed <= 1'b0;
            mem_a     <= 5'd0;
            mem_d     <= 8'h00;
        end else begin
            mem_ce    <= (phase == RUN);
            mem_we    <= (phase == RUN) && is_wr;
            mem_speed <= spd;
            if (phase == RUN) begin
                mem_a <= addr;
                mem_d <= is_wr ? word : ~word;  // a read drives the complement: Q = D fails
            end
        end
    end

    // compare one cycle after the read's edge
    logic       rd1, spd1;
    logic [4:0] a1;
    logic [7:0] exp1;
    logic       miss;

    // an unknown Q makes fail unknown, never a pass
    assign miss = rd1 & (|(mem_q ^ exp1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd1        <= 1'b0;
            spd1       <= 1'b0;
            a1         <= 5'd0;
            exp1       <= 8'h00;
            fail       <= 1'b0;
            fail_addr  <= 5'd0;
            fail_speed <= 1'b0;
        end else begin
            rd1  <= mem_ce && !mem_we;
            spd1 <= mem_speed;
            a1   <= mem_a;
            exp1 <= ~mem_d;     // a read's expected word
            if (run_start) begin
                fail       <= 1'b0;
                fail_addr  <= 5'd0;
                fail_speed <= 1'b0;
            end else begin
                fail <= fail | miss;
                if (miss && !fail) begin
                    fail_addr  <= a1;
                    fail_speed <= spd1;
                end
            end
        end
    end

endmodule
