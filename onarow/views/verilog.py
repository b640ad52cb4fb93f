"""Behavioural Verilog of the arrays"""

import argparse
import re
import sys
from pathlib import Path

from onarow.primitives.plan import COUNTS, SizeError, array_name, count
from onarow.views import ports as cell_ports
from onarow.views.ports import PortError

NAME = re.compile(r"onarow_array8t_(\d+)x(\d+)")
SUPPLIES = ("VDD", "VSS")
POWER_DEFINE = "USE_POWER_PINS"
GENERATOR = "onarow/views/verilog.py"


class UsageError(ValueError):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def listing(names, shown=4):
    if len(names) <= shown:
        return ", ".join(names)
    return f"{', '.join(names[:shown])} and {len(names) - shown} more"


def check_ports(cell, ports):
    """The word and bit counts of cell, once its ports are exactly those of an array of its size."""
    match = NAME.fullmatch(cell)
    if not match:
        raise PortError(f"{cell!r} is not an array name of the form onarow_array8t_RxC")
    words = count(match[1], f"the word count of {cell}")
    bits = count(match[2], f"the bit count of {cell}")
    if array_name(words, bits) != cell:
        raise PortError(f"{cell} is not spelled as {array_name(words, bits)}")

    # compare with the ports of the size in the name
    expected = cell_ports.array_script().port_list(words, bits)
    ports = list(ports)
    missing = [port for port in expected if port not in ports]
    extra = [port for port in ports if port not in expected]
    if missing:
        raise PortError(f"{cell} lacks the port{'s' * (len(missing) > 1)} {listing(missing)}")
    if extra:
        raise PortError(f"{cell} has the port{'s' * (len(extra) > 1)} {listing(extra)}, which an array of "
                        f"{words} words and {bits} bits does not have")
    for index, (port, due) in enumerate(zip(ports, expected)):
        if port != due:
            raise PortError(f"port {index + 1} of {cell} is {port} where {due} is due")
    if len(ports) != len(expected):
        raise PortError(f"{cell} has {len(ports)} ports where {len(expected)} are due")
    return words, bits


def concatenation(names):
    return "{" + ", ".join(reversed(names)) + "}"


def declarations(ports):
    """ANSI port lines, one line per run of ports with the same stem."""
    runs = []
    for port in ports:
        stem = re.sub(r"\d+$", "", port)
        if runs and runs[-1][0] == stem:
            runs[-1][1].append(port)
        else:
            runs.append((stem, [port]))
    lines = []
    for stem, names in runs:
        direction = "output" if stem == "Q" else "input "
        lines.append(f"    {direction} {', '.join(names)}")
    return ",\n".join(lines)


def module_text(cell, ports):
    """The behavioural module of one array, with the ports of its .subckt line."""
    words, bits = check_ports(cell, ports)
    signals = [port for port in ports if port not in SUPPLIES]
    enables = [port for port in signals if port.startswith("WE")]
    selects = [port for port in signals if port.startswith("RE")]
    inputs = [port for port in signals if port.startswith("D")]
    outputs = [port for port in signals if port.startswith("Q")]
    unknown = f"{{BITS{{1'bx}}}}"
    return f"""\
// {cell} behavioural model
// Written by {GENERATOR} from the .subckt ports of the array. Edit the generator, not this file.

`timescale 1ns/1ps

module {cell} (
{declarations(signals)}
`ifdef {POWER_DEFINE}
  , inout  {SUPPLIES[0]}
  , inout  {SUPPLIES[1]}
`endif
);

    localparam WORDS = {words};
    localparam BITS = {bits};

    // Gather the scalar pins into buses
    wire [WORDS-1:0] write_enable = {concatenation(enables)};
    wire [WORDS-1:0] read_enable = {concatenation(selects)};
    wire [BITS-1:0] data = {concatenation(inputs)};
    reg [BITS-1:0] out;
    assign {concatenation(outputs)} = out;

    // Stored words, X until written
    reg [WORDS*BITS-1:0] contents;

    // Words whose WE and RE were seen in this read phase, and words whose RE was seen while PRE_N was low
    reg [WORDS-1:0] written = {{WORDS{{1'b0}}}};
    reg [WORDS-1:0] selected = {{WORDS{{1'b0}}}};
    reg [WORDS-1:0] early = {{WORDS{{1'b0}}}};

    // Bits discharged in this read phase, and a read phase whose result is unknown
    reg [BITS-1:0] held = {{BITS{{1'b0}}}};
    reg lost = 1'b0;
    integer word;

    always @(PRE_N or write_enable or read_enable or data) begin
        for (word = 0; word < WORDS; word = word + 1) begin
            // Follow D while WE is high
            if (write_enable[word] === 1'b1)
                contents[word*BITS +: BITS] = data;
            else if (write_enable[word] !== 1'b0)
                contents[word*BITS +: BITS] = {unknown};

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
                held = held | (contents[word*BITS +: BITS] & {{BITS{{read_enable[word]}}}});
        end

        // Hold the discharged bits until PRE_N falls. The precharge device is off, and so is the keeper,
        // because its gate is Q, so only off-currents lift a discharged RBL. The model does not time
        // that hold, which local mismatch shortens well below the column bench's figures in some
        // columns (doc/array.md, Column bench). An unknown PRE_N may precharge, so it makes every
        // held 1 unknown and leaves every held 0.
        if (PRE_N === 1'b0) begin
            held = {{BITS{{1'b0}}}};
            lost = 1'b0;
        end else if (PRE_N !== 1'b1)
            held = held & {unknown};

        // Return X for an unknown PRE_N, an early RE, a lost read phase, or WE and RE of one word in one
        // read phase
        if (PRE_N !== 1'b0 && PRE_N !== 1'b1)
            out = {unknown};
        else if (early != {{WORDS{{1'b0}}}})
            out = {unknown};
        else if (lost)
            out = {unknown};
        else if ((written & selected) != {{WORDS{{1'b0}}}})
            out = {unknown};
        else
            out = held;
    end

endmodule
"""


def module_of(words, bits, netlist=None):
    """The cell name and module text of one size, with its ports typed out or read from netlist."""
    words, bits = count(words, "the word count"), count(bits, "the bit count")
    if netlist is None:
        cell, found = cell_ports.array_ports(words, bits)
    else:
        cell = array_name(words, bits)
        try:
            found = cell_ports.read_ports(netlist, cell)
        except UnicodeDecodeError:
            raise PortError(f"{netlist} is not a text netlist") from None
    return cell, module_text(cell, found)


def write(words, bits, folder, netlist=None):
    cell, text = module_of(words, bits, netlist)
    return cell_ports.save(text, Path(folder) / f"{cell}.v")


def main(argv=None):
    parser = Arguments(prog="python3 -m onarow.views.verilog",
                       description="Write the behavioural Verilog of every array size, or of one.")
    parser.add_argument("words", nargs="?", help="word count, 8 to 16")
    parser.add_argument("bits", nargs="?", help="bit count, 8 to 16")
    parser.add_argument("--out", type=Path, required=True, help="folder for the .v files")
    parser.add_argument("--netlist", type=Path, help="take the ports from this netlist's .subckt line (one size)")
    try:
        options = parser.parse_args(sys.argv[1:] if argv is None else argv)
        if (options.words is None) != (options.bits is None):
            raise UsageError("give WORDS and BITS together, or neither for every size")
        if options.netlist is not None and options.words is None:
            raise UsageError("--netlist needs WORDS and BITS")
        if options.words is None:
            sizes = [(words, bits) for words in COUNTS for bits in COUNTS]
        else:
            sizes = [(options.words, options.bits)]

        # make every module before writing any, so that a bad size leaves no file
        modules = [module_of(words, bits, options.netlist) for words, bits in sizes]
        written = [cell_ports.save(text, options.out / f"{cell}.v") for cell, text in modules]
    except (UsageError, SizeError, PortError, OSError) as error:
        print(f"verilog: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    if len(written) == 1:
        print(f"verilog: wrote {written[0]}")
    else:
        print(f"verilog: wrote {len(written)} modules to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
