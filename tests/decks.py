# ----------------------------------------------------------------------------
# decks.py : small ngspice decks for the pool and error tests
# ----------------------------------------------------------------------------


def rc_deck(control, netlist=()):
    """A 1 kohm, 1 pF low-pass driven by a 1 V step, with the given .control lines."""
    lines = ["* weighpins pool testbench: RC low-pass",
             "V1 in 0 pwl(0 0 1n 1)",
             "R1 in out 1k",
             "C1 out 0 1p",
             *netlist,
             ".control",
             "set filetype=binary",
             "set noaskquit",
             *control,
             "quit",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)
