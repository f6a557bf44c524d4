# ----------------------------------------------------------------------------
# traces.py    short VCD traces for the trace reader's tests
# ----------------------------------------------------------------------------
# The traces are written into each test's own folder, so no waveform file is
# kept in the tree.
from pathlib import Path

TRACES = {
    "counter_trace": """\
$timescale 1 ps $end
$var wire 1 ! sens $end
$var wire 1 " valid $end
$var wire 1 # code1 $end
$var wire 1 $ code0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#1000
1!
#4000
0!
#5000
1!
#6000
0!
#9000
1!
x$
#20010
1"
1#
0$
#40010
0"
""",
    "counter_trace_garbled": """\
$timescale 1 ps $end
$var wire 1 ! sens $end
$var wire 1 " valid $end
$var wire 1 # code1 $end
$var wire 1 $ code0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#1000
1!
#4000
0!
#5000
1!
#6000
0!
#9000 5!
1!
x$
#20010
1"
1#
0$
#40010
0"
""",
    "chip_trace": """\
$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 1 " valid $end
$var wire 1 # code2 $end
$var wire 1 $ code1 $end
$var wire 1 % code0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
$end
#13000
1!
#23000
0!
#33000
1!
#43000
0!
#53000
1!
#63000
0!
#73000
1!
#83000
0!
#93000
1!
#103000
0!
#113000
1!
#123000
0!
#133000
1!
#143000
0!
#153000
1!
#163000
0!
#173000
1!
#173010
1"
1#
0$
0%
#183000
0!
#193000
1!
#193010
0"
#203000
0!
#213000
1!
#223000
0!
#233000
1!
#243000
0!
#253000
1!
#253010
1"
1#
1$
1%
#263000
0!
#273000
1!
#273010
0"
#283000
0!
#293000
1!
#303000
0!
#313000
1!
#323000
0!
""",
    "chip_trace_no_clock": """\
$timescale 1 ps $end
$var wire 1 ! valid $end
$var wire 1 " code2 $end
$var wire 1 # code1 $end
$var wire 1 $ code0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#173010
1!
1"
0#
0$
#193010
0!
#253010
1!
1"
1#
1$
#273010
0!
""",
}


def write_trace(folder, name):
    """The named trace as a .vcd file in folder."""
    path = Path(folder) / f"{name}.vcd"
    path.write_text(TRACES[name])
    return path
