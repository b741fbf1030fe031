# ==============================================================================
# rules.py : rule table of the generators
# ==============================================================================
"""Every number that the generators use, each with the name of its rule.

Design-rule values come from the kit's periphery rules and carry the rule
name used there (for example licon.1). The pitches, the minimum device width
and the device sizes are the project's own and carry the reason for them.
"""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name:   str      # the kit's rule name, or "ovoid" for a project value
    value:  float    # um, or a count
    about:  str


@dataclass(frozen=True)
class Choice:
    name:   str      # "ovoid", a project choice
    value:  str      # the name chosen
    about:  str


# ------------------------------------------------------------------ grid
GRID = 0.005   # x.1b, every vertex on the 5 nm manufacturing grid

# ------------------------------------------------------------------ periphery rules
RULES: dict[str, Rule] = {rule.name: rule for rule in (
    Rule("nwell.1",     0.84,  "nwell width"),
    Rule("nwell.2a",    1.27,  "nwell spacing"),
    Rule("difftap.1",   0.15,  "diff or tap width"),
    Rule("difftap.2",   0.42,  "transistor width outside areaid.sc"),
    Rule("difftap.3",   0.27,  "diff or tap spacing"),
    Rule("difftap.8",   0.18,  "nwell enclosure of p+ diff"),
    Rule("difftap.9",   0.34,  "n+ diff spacing to nwell"),
    Rule("difftap.10",  0.18,  "nwell enclosure of n+ tap"),
    Rule("difftap.11",  0.13,  "p+ tap spacing to nwell"),
    Rule("poly.1a",     0.15,  "poly width, the least gate length"),
    Rule("poly.2",      0.21,  "poly spacing"),
    Rule("poly.4",      0.075, "poly on field spacing to diff"),
    Rule("poly.5",      0.055, "poly on field spacing to tap"),
    Rule("poly.6",      0.30,  "gate spacing to tap"),
    Rule("poly.7",      0.25,  "diff extension beyond gate (source and drain length)"),
    Rule("poly.8",      0.13,  "poly extension beyond gate (end cap)"),
    Rule("npc.1",       0.27,  "npc width"),
    Rule("npc.2",       0.27,  "npc spacing"),
    Rule("npc.4",       0.09,  "npc spacing to gate"),
    Rule("nsdm.1",      0.38,  "nsdm and psdm width"),
    Rule("nsdm.2",      0.38,  "nsdm and psdm spacing"),
    Rule("nsdm.5a",     0.125, "nsdm and psdm enclosure of diff and tap"),
    Rule("hvtp.1",      0.38,  "hvtp width"),
    Rule("hvtp.3",      0.18,  "hvtp enclosure of pfet gate"),
    Rule("licon.1",     0.17,  "licon size"),
    Rule("licon.2",     0.17,  "licon spacing"),
    Rule("licon.5a",    0.04,  "diff enclosure of licon"),
    Rule("licon.5c",    0.06,  "diff enclosure of licon on two opposite sides"),
    Rule("licon.7",     0.12,  "tap enclosure of licon on one of two opposite sides"),
    Rule("licon.8",     0.05,  "poly enclosure of licon"),
    Rule("licon.8a",    0.08,  "poly enclosure of licon on two opposite sides"),
    Rule("licon.9",     0.11,  "poly licon spacing to psdm"),
    Rule("licon.11",    0.055, "diff licon spacing to gate"),
    Rule("licon.13",    0.09,  "diff licon spacing to npc"),
    Rule("licon.14",    0.19,  "poly licon spacing to diff or tap"),
    Rule("licon.15",    0.10,  "npc enclosure of poly licon"),
    Rule("li.1",        0.17,  "li1 width"),
    Rule("li.3",        0.17,  "li1 spacing"),
    Rule("li.5",        0.08,  "li1 enclosure of licon on two opposite sides"),
    Rule("li.6",        0.0561, "li1 area"),
    Rule("ct.1",        0.17,  "mcon size"),
    Rule("ct.2",        0.19,  "mcon spacing"),
    Rule("m1.1",        0.14,  "met1 width"),
    Rule("m1.2",        0.14,  "met1 spacing"),
    Rule("m1.4",        0.03,  "met1 enclosure of mcon"),
    Rule("m1.5",        0.06,  "met1 enclosure of mcon on two opposite sides"),
    Rule("m1.6",        0.083, "met1 area"),
    Rule("via.1a",      0.15,  "via size"),
    Rule("via.2",       0.17,  "via spacing"),
    Rule("via.4a",      0.055, "met1 enclosure of via"),
    Rule("via.5a",      0.085, "met1 enclosure of via on two opposite sides"),
    Rule("m2.1",        0.14,  "met2 width"),
    Rule("m2.2",        0.14,  "met2 spacing"),
    Rule("m2.4",        0.055, "met2 enclosure of via"),
    Rule("m2.5",        0.085, "met2 enclosure of via on two opposite sides"),
    Rule("m2.6",        0.0676, "met2 area"),
    Rule("via2.1a",     0.20,  "via2 size"),
    Rule("via2.2",      0.20,  "via2 spacing"),
    Rule("via2.4",      0.04,  "met2 enclosure of via2"),
    Rule("via2.5",      0.085, "met2 enclosure of via2 on two adjacent sides"),
    Rule("m3.1",        0.30,  "met3 width"),
    Rule("m3.2",        0.30,  "met3 spacing"),
    Rule("m3.4",        0.065, "met3 enclosure of via2"),
    Rule("m3.6",        0.24,  "met3 area"),
)}


def rule(name: str) -> float:
    """Value of one rule of the table, in um."""
    if name not in RULES:
        raise KeyError(f"rule {name!r} is not in the rule table")
    return RULES[name].value


# ------------------------------------------------------------------ project values
BIT_PITCH = Rule("ovoid", 5.52, "bit pitch, 12 met2 tracks of the hd routing grid (0.46 um)")
ROW_PITCH = Rule("ovoid", 5.10, "row pitch, 15 met1 tracks of the hd routing grid (0.34 um). "
                 "The starting value of 16 tracks (5.44 um) gives 30.03 um2 at the bit pitch, over the "
                 "area goal of 30.0 um2; 15 tracks hold the cell with 0.30 um rails")
MIN_WIDTH = Rule("ovoid", 0.42, "least device width, because no row template or areaid.sc is drawn (difftap.2)")
MET2_TRACK = 0.46   # hd routing grid, vertical met2 tracks, offset half a pitch
MET1_TRACK = 0.34   # hd routing grid, horizontal met1 tracks

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
FLAVOURS = {
    NFET: "pull-downs, pass and read devices (the kit has no high-threshold nfet)",
    PFET: "pull-ups and pass pfets, high threshold for low leakage",
}

# ------------------------------------------------------------------ bit cell sizes
# (device group, nfet width, pfet width, length, reason)
BIT_SIZES = {
    "inverter":  (0.42, 0.42, 0.30,
                  "least width and twice the least length. During EQ each inverter sits near its trip "
                  "point and feeds its node through a loop gate that is barely on at ss_n40C_1v60; at "
                  "0.15 um the inverter's mismatch current saturates that gate, its output drifts for "
                  "tens of ns and the cell keeps its previous value (two_start missed 1 of 32 samples at "
                  "8 ns of EQ on the extracted cell). At 0.30 um the loop gate holds the output and the "
                  "crowbar current during EQ halves (EQ power 6.6 uW against 12.3 uW at tt_025C_1v80, "
                  "schematic), which pays for a longer EVAL width within the energy budget. The sizing "
                  "study against the worst-condition flip rate (Monte Carlo study on the schematic, 64 "
                  "samples over the grid, 128 at tt_025C_1v80) kept 0.30 um: at 0.15 um the one-evaluation "
                  "rate fell from 29.1 to 26.5 % at ss_n40C_1v62, but one sample of 64 followed its start "
                  "and the energy rose from 63.9 to 97.6 fJ, against the limit of 100 fJ"),
    "loop":      (0.42, 0.42, 0.15, "least size, loop gates tied on"),
    "read":      (0.42, None, 0.15, "least size, two in series per node"),
    "equaliser": (0.80, 0.60, 0.15,
                  "nfet near twice the least width, so that the equaliser wins over the loop at every "
                  "corner. The study equaliser (report doc/reports/equaliser.txt, schematic, no mismatch) "
                  "holds Q at 1 or 0 and measures v(Q) - v(QB) as EQ falls. At ss_n40C_1v60 after 2 ns of "
                  "EQ it leaves 0.016 mV with the 0.80 um nfet against 0.513 mV with 0.42 um, and after "
                  "4 ns 0.005 mV against 0.029 mV; at the other corners it is at the level of the "
                  "simulator's accuracy (a few uV). The equalised state is thus unique. The pfet is hardly "
                  "on near 0.7 V at ss_n40C_1v60 and adds conductance at the fast corners only. The widths "
                  "are what the centre column holds between the crossing and the EQB contact"),
}

# ------------------------------------------------------------------ pass-transistor bit cell sizes
# (device group, nfet width, pfet width, length, reason). The sizing runs are the Monte Carlo
# study on the schematic, 64 samples over the grid and 128 at tt_025C_1v80, same seeds.
PT_SIZES = {
    "inverter":  (0.42, 0.42, 0.30,
                  "the inverters of the transmission-gate cell (BIT_SIZES). At 0.15 um (sizing run) the "
                  "worst one-evaluation flip rate rose from 25.3 to 35.6 % at ss_n40C_1v62 and 12 of 2,304 "
                  "evaluations were unresolved, so 0.30 um stays"),
    "pass":      (0.42, None, 0.15, "least size, gates tied to VPWR; a single nfet stands in for each "
                  "loop transmission gate"),
    "equaliser": (0.80, None, 0.15,
                  "the nfet of the transmission-gate cell's equaliser (BIT_SIZES); an nfet alone, because "
                  "the pair equalises near mid-rail, where an nfet gated by EQ has more overdrive than the "
                  "high-threshold pfet, and a pass-transistor cell has nfet pass devices only. EQB crosses "
                  "the cell as a row line and drives no device. At 1.20 um (extracted, signoff sim "
                  "two_start_pt at ss_n40C_1v60, 32 samples) two samples disagreed against one at 0.80 um, "
                  "so 0.80 um stays"),
    "read":      (0.42, None, 0.15, "least size, two in series per node, as in the transmission-gate cell"),
}

# ------------------------------------------------------------------ gate-diffusion-input bit cell sizes
# (device group, nfet width, pfet width, length, reason). The pair is split into
# pull-down and pull-up so that each can take its own length. The layout passes
# signoff's drc and lvs from 0.42 to 1.0 um of width for the pull-down, pull-up
# and equaliser, from 0.15 to 0.30 um of length for the pull-down and from 0.15
# to 0.50 um for the pull-up (87 size variants: every combination of the range
# ends, and steps between them, one group at a time).
GDI_SIZES = {
    "pull_down": (0.42, None, 0.15,
                  "least size, so that the pull-downs, which race when EQ falls, carry the most mismatch. "
                  "Sizing runs (Monte Carlo study on the schematic, 64 samples over the grid, 128 at "
                  "tt_025C_1v80): the worst one-evaluation flip rate is 1.42 % at least size, 20.7 % at "
                  "0.84 um width and 6.9 % at 0.30 um length; at 256 samples the least size gives 1.67 %. "
                  "The source is EQ, so the pair cannot pull down while EQ is high, and the EQ driver "
                  "carries the pair's current when EQ falls"),
    "pull_up":   (None, 0.42, 0.15,
                  "least size. Sizing runs as for the pull-down: 0.84 um width gives 1.73 % and 0.30 um "
                  "length 2.12 % (at ss_n40C_1v62, with a lower mean of 0.48 % against 0.64 %), both above "
                  "the 1.42 % of the least size"),
    "equaliser": (None, 0.60, 0.15,
                  "the width of ovoid_bit_tg's equaliser pfet. No equaliser nfet is drawn, because with EQ "
                  "high the pull-downs are off and the pull-ups and this pfet hold both nodes high"),
    "read":      (0.42, None, 0.15, "least size, two in series per node, as in ovoid_bit_tg"),
}

# ------------------------------------------------------------------ evaluation timing
EVAL_WIDTH_NS = Rule("ovoid", 6.0,
                     "the least EVAL width, in 1 ns steps, at which two_start holds for all 32 mismatch "
                     "samples at ss_n40C_1v60 and ss_100C_1v60 on the extracted cell (5 ns fails one sample "
                     "at ss_n40C_1v60). At tt_025C_1v80 it costs 6.6 fJ a ns of crowbar energy, and the "
                     "evaluation takes about 65 fJ")

# ------------------------------------------------------------------ bit cell of the macro
BIT_CELL = Choice("ovoid", "ovoid_bit_gdi",
                  "the candidate selection (python -m ovoid_seed.study.candidates, report "
                  "doc/reports/candidates.txt from make study) chose it: the lowest worst-condition flip "
                  "rate with noise for one evaluation among the cells that meet uniformity, uniqueness and "
                  "the bias bound")

# ------------------------------------------------------------------ SAL block sizes
# (device group, nfet width, pfet width, length, reason). The switch pfet is drawn
# as two fingers of half its width.
SAL_SIZES = {
    "chain":  (2.0, None, 0.15,
               "one nfet_01v8 with gate and drain at VPWR; under a 40 pA load it holds VL at 1.386, 1.268, "
               "1.051 and 1.477 V at tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 (schematic "
               "run), 0.18 V or more above the worst retention voltage of 1,024 samples of ovoid_dff_tg_stack "
               "(0.869 V at ss_n40C_1v60, standby study), where 0.42 um gives 0.939 V at ss_n40C_1v60"),
    "switch": (None, 4.0, 0.15,
               "high threshold, so that its off-current in standby (40 fA at ss_100C_1v60 for 0.42 um, "
               "schematic) stays far under a tenth of the chain's current, and wide, so that VL follows VPWR "
               "in active mode and at wake"),
}

# ------------------------------------------------------------------ standby
SAL_DROP = Rule("ovoid", 0.50,
                "planned drop of the SAL block's chain in standby, VL = VPWR - 0.5 V, which the SAL block "
                "must set with its own chain. At 1.60 V it leaves 1.10 V, 0.23 V over the worst retention "
                "voltage of 64 samples of ovoid_dff_tg_stack (0.869 V at ss_n40C_1v60, standby study in CI), "
                "and with an ideal source there the stacked register leaks 0.03 of the plain one at "
                "tt_025C_1v80. A larger drop gains little at ss_100C_1v60, where the junctions to the "
                "VPWR-tied wells carry the leakage, and eats into that margin")

# ------------------------------------------------------------------ column periphery sizes
# (device group, nfet width, pfet width, length, reason). The runs are schematic
# columns of eight ovoid_bit_gdi cells over the sense slice, ovoid_dff_tg_stack,
# ovoid_sal and the output stage, with 6 fF of wiring on each bitline and 10 fF on DOUT.
SENSE_SIZES = {
    "precharge_gate": (0.42, 0.42, 0.15,
                       "least size; the NOR of PCH and STBY drives three pfet gates in the slice"),
    "precharge":      (None, 0.84, 0.15,
                       "twice the least width: from 0 V the bitlines of eight rows reach 90 % of VPWR 0.25 ns "
                       "after the precharge turns on at ss_100C_1v60, so a read that follows power-up or a hold "
                       "starts from precharged bitlines"),
    "equaliser":      (None, 0.42, 0.15, "least size; it only evens out what the two precharge pfets leave"),
    "restore":        (None, 0.42, 0.15,
                       "least size; each turns on only once the other bitline has fallen, so it holds the high "
                       "bitline against leakage and never fights the read stack"),
    "keeper":         (0.42, 0.42, 0.15,
                       "least size; the two NAND gates of the set-reset latch that keeps the value read while "
                       "the bitlines are precharged again"),
    "output":         (0.42, 0.84, 0.15,
                       "series pfets at twice the least width, so that D rises about as fast as it falls into "
                       "the register's input gate (0.89 and 0.58 ns from the falling CLK edge at ss_n40C_1v60)"),
}

OUT_SIZES = {
    "standby": (0.42, 0.42, 0.15, "least size; the inverter of STBY drives two gates of the NAND"),
    "hold":    (None, 0.42, 0.15, "least size; the NAND's STBYB pfet only holds X at VPWR in standby"),
    "gate":    (0.84, 0.84, 0.15,
                "the NAND's series nfets and its A pfet at twice the least width. "
                "Schematic output stages on the extracted stacked register into 13 fF (10 fF and the wiring): CLK "
                "rising to DOUT at half VPWR took 0.93 and 0.92 ns at ss_100C_1v60, against 1.21 and 1.13 ns for "
                "the two NOR gates with series pfets drawn first"),
    "output":  (0.84, 1.68, 0.15,
                "a pfet of two fingers of 0.84 um over a 0.84 um nfet, so that DOUT rises and falls alike into "
                "10 fF"),
}

# ------------------------------------------------------------------ decoder, control and address slice sizes
# (device group, nfet width, pfet width, length, reason). Logic that drives only
# gates inside its slice is at least size; the drivers of the row and strip lines
# are sized for 64 columns or 64 rows of load.
DEC_SIZES = {
    "select":   (0.42, 0.42, 0.15, "least size; the two NAND3 gates of the address and their NOR drive one gate each"),
    "phase":    (0.84, 0.84, 0.15,
                 "the NAND of SEL and RE at twice the least width, so that it moves the RWL inverter's 5 um of "
                 "gate quickly both ways: the word line rises through its nfets and falls through its pfets"),
    "word":     (1.68, 3.36, 0.15,
                 "the RWL inverter, an nfet of two and a pfet of four fingers of 0.84 um. With the pfet at 1.68 um "
                 "the word line of 64 extracted bit cells rose from 10 to 90 % in 2.90 ns at ss_n40C_1v60 "
                 "(dec_row_64 in signoff ovoid_cells), about half of the 5 ns low phase of the 100 MHz read cycle"),
    "eval":     (0.42, 0.42, 0.15, "least size; the inverter of EV"),
    "eq":       (0.84, 3.36, 0.15,
                 "the EQ NAND: series nfets of 0.84 um sink the row's discharge when EQ falls and so set the peak "
                 "EQ current of the row (145 uA for 8 extracted bit cells at tt_025C_1v80, dec_row_8); the EVB "
                 "pfet of four fingers of 0.84 um raises EQ with the low nodes of every bit of the row, which "
                 "took 5.74 ns to 90 % at 64 columns at ss_n40C_1v60 with two fingers (dec_row_64); the EQB pfet "
                 "is at least size and only holds EQ"),
    "eqb":      (0.84, 1.68, 0.15,
                 "the EQB NAND: its EV pfet of two fingers of 0.84 um raises EQB into the equaliser gates of the "
                 "row before EQ may fall; the EQ pfet is at least size and only holds EQB"),
}

CTRL_SIZES = {
    "input":    (0.42, 0.42, 0.15, "least size; the inverters of REN and STBY and the delay of RN"),
    "clock":    (0.84, 1.68, 0.15,
                 "the CLK inverter, a pfet of two fingers of 0.84 um: CLKB drives the gates of both REN latches "
                 "and the read-phase NAND3 across the slice, and at least size it rose 0.6 ns after CLK fell at "
                 "ss_100C_1v60 (extracted ovoid_strip_2), which held the word line back by as much"),
    "latch":    (0.42, 0.42, 0.15, "least size; both REN latches with their NOR clear and feedback gates"),
    "gate":     (0.84, 0.42, 0.15, "the NAND gates of the clock gate, the read phase, the precharge and EV, "
                 "series nfets at twice the least width"),
    "driver":   (0.84, 1.68, 0.15,
                 "the inverters that drive GCLK to the registers, RE and EV up the strip to 64 rows and PCH to "
                 "the sense slices, a pfet of two fingers of 0.84 um"),
}

ADDR_SIZES = {
    "latch":    (0.42, 0.42, 0.15, "least size; the clock inverter, the transmission gates and the storage inverters"),
    "driver":   (0.42, 0.84, 0.15,
                 "the inverters that drive the true and complement lines up the strip, each into the NAND3 inputs "
                 "of the rows that take that line"),
}
