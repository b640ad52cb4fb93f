// Read and write rules of onarow_array8t_16x16, one case per run (+case=NAME)

`timescale 1ns/1ps

module verilog_rules;

    localparam [15:0] FIRST = 16'h1234;
    localparam [15:0] SECOND = 16'h8421;
    localparam [15:0] UNKNOWN = 16'hxxxx;

    reg [15:0] we = 16'b0;
    reg [15:0] re = 16'b0;
    reg [15:0] d = 16'b0;
    reg pre_n = 1'b0;
    wire [15:0] q;

`include "verilog_array16.vh"

    reg [8*32-1:0] name;
    integer checks = 0;
    integer failures = 0;

    // Compare Q with ===, so that X must match X
    task check(input [8*48-1:0] label, input [15:0] want);
        begin
            checks = checks + 1;
            if (q === want)
                $display("check %0s pass q %h", label, q);
            else begin
                failures = failures + 1;
                $display("check %0s FAIL q %h want %h", label, q, want);
            end
        end
    endtask

    task write_word(input integer word, input [15:0] value);
        begin
            d = value;
            #1 we[word] = 1'b1;
            #1 we[word] = 1'b0;
            #1;
        end
    endtask

    task precharge;
        begin
            pre_n = 1'b0;
            #1;
        end
    endtask

    task release_rbl;
        begin
            pre_n = 1'b1;
            #1;
        end
    endtask

    // Read one word in a read phase of its own, and check Q again after RE falls
    task read_word(input integer word, input [15:0] want, input [8*48-1:0] label);
        begin
            precharge;
            release_rbl;
            re[word] = 1'b1;
            #1 check(label, want);
            re[word] = 1'b0;
            #2 check({label, " held"}, want);
            precharge;
        end
    endtask

    // Read two words at once, with RE of first rising ahead of RE of second
    task read_pair(input integer first, input integer second, input [15:0] want, input [8*48-1:0] label);
        begin
            precharge;
            release_rbl;
            re[first] = 1'b1;
            #1 re[second] = 1'b1;
            #1 check(label, want);
            re[first] = 1'b0;
            re[second] = 1'b0;
            #2 check({label, " held"}, want);
            precharge;
        end
    endtask

    // Read one word, then hold it with every RE low until PRE_N falls
    task hold_word(input integer word, input [15:0] want);
        begin
            precharge;
            release_rbl;
            re[word] = 1'b1;
            #1 check("RE high", want);
            re[word] = 1'b0;
            #1 check("RE fell", want);
            #20 check("20 ns after RE fell", want);
            precharge;
            check("PRE_N fell", 16'h0000);
            release_rbl;
            #5 check("next read phase without RE", 16'h0000);
            precharge;
        end
    endtask

    // Read two words one after the other in one read phase, with RE of first low again before RE of second
    task read_in_turn(input integer first, input integer second, input [15:0] first_word, input [15:0] want,
                      input [8*48-1:0] label);
        begin
            precharge;
            release_rbl;
            re[first] = 1'b1;
            #1 check({label, ", first RE high"}, first_word);
            re[first] = 1'b0;
            #1 check({label, ", first RE fell"}, first_word);
            re[second] = 1'b1;
            #1 check({label, ", second RE high"}, want);
            re[second] = 1'b0;
            #1 check({label, ", second RE fell"}, want);
            #20 check({label, ", 20 ns later"}, want);
            precharge;
            check({label, ", PRE_N fell"}, 16'h0000);
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name)) begin
            $display("error: no +case=NAME");
            $finish;
        end
        #1;
        case (name)

            // Idle levels
            "idle": begin
                precharge;
                check("precharge", 16'h0000);
                release_rbl;
                check("no RE", 16'h0000);
                write_word(0, FIRST);
                read_word(0, FIRST, "read");
                check("after the read", 16'h0000);
            end

            // X cases
            "read_during_write": begin
                write_word(3, FIRST);
                precharge;
                release_rbl;
                re[3] = 1'b1;
                #1 check("before WE", FIRST);
                d = SECOND;
                we[3] = 1'b1;
                #1 check("WE and RE high", UNKNOWN);
                we[3] = 1'b0;
                #1 check("WE fell", UNKNOWN);
                re[3] = 1'b0;
                #1 check("RE fell", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(3, SECOND, "next read phase");
            end
            "early_re": begin
                write_word(5, FIRST);
                precharge;
                re[5] = 1'b1;
                #1 check("RE high in precharge", UNKNOWN);
                pre_n = 1'b1;
                #1 check("PRE_N rose under RE", UNKNOWN);
                re[5] = 1'b0;
                #1 check("RE fell", UNKNOWN);
                #10 check("10 ns after RE fell", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(5, FIRST, "next read phase");
            end
            "early_re_in_precharge": begin
                write_word(5, FIRST);
                precharge;
                re[5] = 1'b1;
                #1 check("RE high in precharge", UNKNOWN);
                re[5] = 1'b0;
                #1 check("RE fell in precharge", 16'h0000);
                release_rbl;
                #5 check("PRE_N rose after RE fell", 16'h0000);
                precharge;
                read_word(5, FIRST, "next read phase");
            end
            "never_written": begin
                read_word(9, UNKNOWN, "word never written");
                write_word(9, FIRST);
                read_word(9, FIRST, "next read phase");
            end
            "we_x", "we_z": begin
                write_word(6, FIRST);
                precharge;
                we[6] = name == "we_x" ? 1'bx : 1'bz;
                #1 we[6] = 1'b0;
                read_word(6, UNKNOWN, "word after unknown WE");
                write_word(6, SECOND);
                precharge;
                release_rbl;
                re[6] = 1'b1;
                #1 check("read before", SECOND);
                we[6] = name == "we_x" ? 1'bx : 1'bz;
                #1 check("unknown WE under RE", UNKNOWN);
                we[6] = 1'b0;
                re[6] = 1'b0;
                #1 check("WE and RE fell", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                write_word(6, FIRST);
                read_word(6, FIRST, "next read phase");
            end
            "re_x", "re_z": begin
                write_word(2, FIRST);
                precharge;
                release_rbl;
                re[2] = name == "re_x" ? 1'bx : 1'bz;
                #1 check("unknown RE", UNKNOWN);
                re[2] = 1'b0;
                #1 check("RE back low", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(2, FIRST, "next read phase");
            end
            "pre_n_x", "pre_n_z": begin
                write_word(4, FIRST);
                precharge;
                pre_n = name == "pre_n_x" ? 1'bx : 1'bz;
                #1 check("unknown PRE_N", UNKNOWN);
                release_rbl;
                re[4] = 1'b1;
                #1 check("read before", FIRST);
                pre_n = name == "pre_n_x" ? 1'bx : 1'bz;
                #1 check("unknown PRE_N under RE", UNKNOWN);
                pre_n = 1'b1;
                #1 check("PRE_N back high under RE", UNKNOWN);
                re[4] = 1'b0;
                #1 check("RE fell", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(4, FIRST, "next read phase");
            end
            "pre_n_x_after_read": begin
                write_word(4, FIRST);
                precharge;
                release_rbl;
                re[4] = 1'b1;
                #1 re[4] = 1'b0;
                #1 check("RE fell", FIRST);
                pre_n = 1'bx;
                #1 check("unknown PRE_N", UNKNOWN);
                pre_n = 1'b1;
                #1 check("PRE_N back high", 16'b000x_00x0_00xx_0x00);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(4, FIRST, "next read phase");
            end
            "d_x", "d_z": begin
                write_word(7, name == "d_x" ? 16'hxxxx : 16'hzzzz);
                read_word(7, UNKNOWN, "word written with unknown D");
                write_word(7, FIRST);
                read_word(7, FIRST, "next read phase");
            end
            "d_partial": begin
                write_word(7, 16'b1010_0x01_1z00_0110);
                read_word(7, 16'b1010_0x01_1x00_0110, "two unknown bits");
            end

            // Two REs read the OR of their words
            "or_high_first": begin
                write_word(12, FIRST);
                write_word(3, SECOND);
                read_pair(12, 3, FIRST | SECOND, "RE12 then RE3");
                read_pair(3, 12, FIRST | SECOND, "RE3 then RE12");
            end
            "or_low_first": begin
                write_word(3, FIRST);
                write_word(12, SECOND);
                read_pair(12, 3, FIRST | SECOND, "RE12 then RE3");
                read_pair(3, 12, FIRST | SECOND, "RE3 then RE12");
            end
            "or_unknown_high": begin
                write_word(12, 16'h00xx);
                write_word(3, 16'h0f0f);
                read_pair(12, 3, 16'h0fxf, "unknown word 12");
            end
            "or_unknown_low": begin
                write_word(3, 16'h00xx);
                write_word(12, 16'h0f0f);
                read_pair(12, 3, 16'h0fxf, "unknown word 3");
            end

            // Q holds the words read until PRE_N falls
            "hold_ones": begin
                write_word(0, 16'hffff);
                hold_word(0, 16'hffff);
            end
            "hold_zeros": begin
                write_word(0, 16'hffff);
                write_word(1, 16'h0000);
                hold_word(1, 16'h0000);
            end
            "hold_word": begin
                write_word(0, FIRST);
                hold_word(0, FIRST);
            end
            "hold_unknown": begin
                write_word(0, 16'h0fxf);
                hold_word(0, 16'h0fxf);
            end
            "turns_high_first": begin
                write_word(12, FIRST);
                write_word(3, SECOND);
                read_in_turn(12, 3, FIRST, FIRST | SECOND, "RE12 then RE3");
                read_in_turn(3, 12, SECOND, FIRST | SECOND, "RE3 then RE12");
            end
            "turns_low_first": begin
                write_word(3, FIRST);
                write_word(12, SECOND);
                read_in_turn(12, 3, SECOND, FIRST | SECOND, "RE12 then RE3");
                read_in_turn(3, 12, FIRST, FIRST | SECOND, "RE3 then RE12");
            end
            "turns_unknown": begin
                write_word(12, 16'h00xx);
                write_word(3, 16'h0f0f);
                read_in_turn(12, 3, 16'h00xx, 16'h0fxf, "RE12 then RE3");
                read_in_turn(3, 12, 16'h0f0f, 16'h0fxf, "RE3 then RE12");
            end

            // Edges of the read phase
            "re_before_pre_n": begin
                write_word(1, FIRST);
                precharge;
                re[1] = 1'b1;
                #0.001 pre_n = 1'b1;
                #1 check("RE 1 ps ahead of PRE_N", UNKNOWN);
                re[1] = 1'b0;
                #1 check("RE fell", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(1, FIRST, "next read phase");
            end
            "re_after_pre_n": begin
                write_word(1, FIRST);
                precharge;
                pre_n = 1'b1;
                #0.001 re[1] = 1'b1;
                #1 check("RE 1 ps after PRE_N", FIRST);
                re[1] = 1'b0;
                #1 check("RE fell", FIRST);
                precharge;
                check("PRE_N fell", 16'h0000);
            end
            "we_earlier_in_phase": begin
                write_word(8, FIRST);
                precharge;
                release_rbl;
                write_word(8, SECOND);
                re[8] = 1'b1;
                #1 check("RE after WE in one read phase", UNKNOWN);
                re[8] = 1'b0;
                #1 check("RE fell", UNKNOWN);
                precharge;
                read_word(8, SECOND, "next read phase");
            end
            "we_previous_phase": begin
                write_word(8, FIRST);
                precharge;
                release_rbl;
                write_word(8, SECOND);
                read_word(8, SECOND, "WE in the read phase before");
            end
            "we_in_precharge": begin
                write_word(8, FIRST);
                precharge;
                write_word(8, SECOND);
                release_rbl;
                re[8] = 1'b1;
                #1 check("WE in the precharge", SECOND);
                re[8] = 1'b0;
                #1 check("RE fell", SECOND);
                precharge;
            end
            "pre_n_x_in_phase": begin
                write_word(10, FIRST);
                precharge;
                release_rbl;
                write_word(10, SECOND);
                pre_n = 1'bx;
                #1 pre_n = 1'b1;
                #1 re[10] = 1'b1;
                #1 check("RE after WE and unknown PRE_N", UNKNOWN);
                re[10] = 1'b0;
                #1 check("RE fell", UNKNOWN);
                precharge;
                read_word(10, SECOND, "next read phase");
            end
            "we_other_word": begin
                write_word(8, FIRST);
                write_word(9, FIRST);
                precharge;
                release_rbl;
                re[8] = 1'b1;
                #1 we[9] = 1'bx;
                #1 check("unknown WE of another word", FIRST);
                we[9] = 1'b0;
                d = SECOND;
                we[9] = 1'b1;
                #1 check("WE of another word", FIRST);
                we[9] = 1'b0;
                re[8] = 1'b0;
                #1 check("RE fell", FIRST);
                write_word(10, SECOND);
                check("WE of another word after RE fell", FIRST);
                precharge;
                read_word(9, SECOND, "the other word");
            end
            "we_after_read": begin
                write_word(8, FIRST);
                precharge;
                release_rbl;
                re[8] = 1'b1;
                #1 check("read", FIRST);
                re[8] = 1'b0;
                #1 check("RE fell", FIRST);
                write_word(8, SECOND);
                check("WE after the read", UNKNOWN);
                #10 check("10 ns after WE fell", UNKNOWN);
                precharge;
                check("PRE_N fell", 16'h0000);
                read_word(8, SECOND, "next read phase");
            end

            default: begin
                $display("error: no case %0s", name);
                $finish;
            end
        endcase
        $display("done %0s with %0d checks and %0d failures", name, checks, failures);
        $finish;
    end

endmodule
