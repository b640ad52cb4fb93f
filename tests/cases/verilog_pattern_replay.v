// Pattern replay on onarow_array8t_16x16

`timescale 1ns/1ps

module verilog_pattern_replay;

    // Cycle plan in ns, in the order of the pattern bench: WE and PRE_N rise at the start of a cycle, D
    // changes after the pulse and hold, RE rises after the PRE_N lead, and PRE_N falls after RE
    localparam real CYCLE = 12.0;
    localparam real PULSE = 1.2;
    localparam real HOLD = 1.0;
    localparam real LEAD = 0.5;
    localparam real READ = 4.0;
    localparam real SAMPLE = 3.9;
    localparam real EDGE = 0.1;
    localparam LONGEST = 64;

    reg [15:0] we = 16'b0;
    reg [15:0] re = 16'b0;
    reg [15:0] d = 16'b0;
    reg pre_n = 1'b0;
    wire [15:0] q;

`include "verilog_array16.vh"

    // Count, then counted, written, data and read of each cycle
    reg [15:0] vectors [0:4*LONGEST];
    reg [8*1024-1:0] path;
    reg [15:0] sampled;
    integer cycles, number, base;
    real start;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors=FILE");
            $finish;
        end
        $readmemh(path, vectors);
        cycles = vectors[0];
        if (^vectors[0] === 1'bx || cycles < 1 || cycles > LONGEST || ^vectors[4*cycles] === 1'bx) begin
            $display("error: %0s holds no whole cycle list", path);
            $finish;
        end

        // Set up D of the first write
        d = vectors[3];
        #(CYCLE);

        for (number = 1; number <= cycles; number = number + 1) begin
            base = 4*(number - 1) + 1;
            start = $realtime;
            sampled = 16'bx;
            fork
                begin
                    we[vectors[base + 1]] = 1'b1;
                    #(PULSE) we[vectors[base + 1]] = 1'b0;
                    #(HOLD) if (number < cycles) d = vectors[base + 6];
                end
                if (vectors[base] == 16'd1) begin
                    pre_n = 1'b1;
                    #(LEAD) re[vectors[base + 3]] = 1'b1;
                    #(SAMPLE) sampled = q;
                    #(READ - SAMPLE) re[vectors[base + 3]] = 1'b0;
                    #(EDGE) pre_n = 1'b0;
                end
            join
            if (vectors[base] == 16'd1)
                $display("cycle %0d wrote %0d %h read %0d q %h", number, vectors[base + 1], vectors[base + 2],
                         vectors[base + 3], sampled);
            else
                $display("cycle %0d wrote %0d %h read none", number, vectors[base + 1], vectors[base + 2]);
            #(start + CYCLE - $realtime);
        end
        $display("replayed %0d cycles", cycles);
        $finish;
    end

endmodule
