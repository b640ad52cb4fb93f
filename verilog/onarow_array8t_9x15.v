// onarow_array8t_9x15 behavioural model
// Written by onarow/views/verilog.py from the .subckt ports of the array. Edit the generator, not this file.

`timescale 1ns/1ps

module onarow_array8t_9x15 (
    input  WE0, WE1, WE2, WE3, WE4, WE5, WE6, WE7, WE8,
    input  RE0, RE1, RE2, RE3, RE4, RE5, RE6, RE7, RE8,
    input  D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14,
    output Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14,
    input  PRE_N
`ifdef USE_POWER_PINS
  , inout  VDD
  , inout  VSS
`endif
);

    localparam WORDS = 9;
    localparam BITS = 15;

    // Gather the scalar pins into buses
    wire [WORDS-1:0] write_enable = {WE8, WE7, WE6, WE5, WE4, WE3, WE2, WE1, WE0};
    wire [WORDS-1:0] read_enable = {RE8, RE7, RE6, RE5, RE4, RE3, RE2, RE1, RE0};
    wire [BITS-1:0] data = {D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
    reg [BITS-1:0] out;
    assign {Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = out;

    // Stored words, X until written
    reg [WORDS*BITS-1:0] contents;

    // Words whose WE and RE were seen in this read phase, and words whose RE was seen while PRE_N was low
    reg [WORDS-1:0] written = {WORDS{1'b0}};
    reg [WORDS-1:0] selected = {WORDS{1'b0}};
    reg [WORDS-1:0] early = {WORDS{1'b0}};

    // Bits discharged in this read phase, and a read phase whose result is unknown
    reg [BITS-1:0] held = {BITS{1'b0}};
    reg lost = 1'b0;
    integer word;

    always @(PRE_N or write_enable or read_enable or data) begin
        for (word = 0; word < WORDS; word = word + 1) begin
            // Follow D while WE is high
            if (write_enable[word] === 1'b1)
                contents[word*BITS +: BITS] = data;
            else if (write_enable[word] !== 1'b0)
                contents[word*BITS +: BITS] = {BITS{1'bx}};

            // Clear the read phase when PRE_N falls
            if (PRE_N === 1'b0) begin
                written[word] = 1'b0;
                selected[word] = 1'b0;
            end else begin
                if (write_enable[word] !== 1'b0)
                    written[word] = 1'b1;
                if (read_enable[word] !== 1'b0)
                    selected[word] = 1'b1;
            end

            // An RE that was high while PRE_N was low keeps Q at X until that RE falls. PRE_N must lead
            // every RE by t_setup(PRE_N), so such a read is not trusted. If PRE_N rises under it, Q stays X
            // until PRE_N falls, because the bits it discharged are unknown.
            if (read_enable[word] === 1'b0)
                early[word] = 1'b0;
            else if (PRE_N !== 1'b1)
                early[word] = 1'b1;

            // Lose the read phase to an unknown RE or an early RE
            if (PRE_N === 1'b1 && read_enable[word] !== 1'b0 && (read_enable[word] !== 1'b1 || early[word]))
                lost = 1'b1;

            // Discharge RBL through every selected word, so several REs read the OR of their words. An
            // unknown RE may discharge, which gives X where its word holds 1.
            if (PRE_N !== 1'b0)
                held = held | (contents[word*BITS +: BITS] & {BITS{read_enable[word]}});
        end

        // Hold the discharged bits until PRE_N falls. The precharge device is off, and so is the keeper,
        // because its gate is Q, so only off-currents lift a discharged RBL. The model does not time
        // that hold, which local mismatch shortens well below the column bench's figures in some
        // columns (doc/array.md, Column bench). An unknown PRE_N may precharge, so it makes every
        // held 1 unknown and leaves every held 0.
        if (PRE_N === 1'b0) begin
            held = {BITS{1'b0}};
            lost = 1'b0;
        end else if (PRE_N !== 1'b1)
            held = held & {BITS{1'bx}};

        // Return X for an unknown PRE_N, an early RE, a lost read phase, or WE and RE of one word in one
        // read phase
        if (PRE_N !== 1'b0 && PRE_N !== 1'b1)
            out = {BITS{1'bx}};
        else if (early != {WORDS{1'b0}})
            out = {BITS{1'bx}};
        else if (lost)
            out = {BITS{1'bx}};
        else if ((written & selected) != {WORDS{1'b0}})
            out = {BITS{1'bx}};
        else
            out = held;
    end

endmodule
