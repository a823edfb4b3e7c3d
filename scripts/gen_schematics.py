#!/usr/bin/env python3
"""Write the periphery leaf schematics: row_decoder, delay_line and ctrl.

row_decoder and delay_line place each device on a grid with a lab_pin on every pin; ctrl is
drawn with wires, gate by gate. Sizes and their reasons sit beside the devices.
"""
import os
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
L = "0.13u"


class Sheet:
    def __init__(self, title):
        self.lines = []
        self.pins = 0
        self.labels = 0
        self.text(title, -400, -400, 0.4)

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net):
        self.lines.append(f"C {{{kind}.sym}} -400 {-300 + 20 * self.pins} 0 0 "
                          f"{{name=p{self.pins} lab={net}}}")
        self.pins += 1

    def mos(self, kind, name, x, y, d, g, s, w, note):
        """kind nmos or pmos; d, g, s nets; bulk to the rail."""
        sym = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        bulk = "VSS" if kind == "nmos" else "VDD"
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={L} w={w} "
                          f"ng=1 m=1 model={sym} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, bulk, True)
        if note:
            self.text(note, x + 60, y - 10)

    def cap(self, name, x, y, net, c, note):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} "
                          f"model=cparasitic C={c} spiceprefix=X}}")
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, "VSS", True)
        self.text(note, x + 40, y - 10)

    # static gates, one column each; pull-up above, pull-down below
    def inv(self, name, x, y, a, out, wn, wp, note=""):
        self.mos("pmos", f"MP{name}", x, y, out, a, "VDD", wp, note)
        self.mos("nmos", f"MN{name}", x, y + 100, out, a, "VSS", wn, "")

    def nand(self, name, x, y, ins, out, wn, wp, note=""):
        """ins[0] sits next to the output in the stack; wp may give one width an input."""
        widths = wp if isinstance(wp, list) else [wp] * len(ins)
        for i, a in enumerate(ins):
            self.mos("pmos", f"MP{name}_{i}", x + 140 * i, y, out, a, "VDD", widths[i],
                     note if i == 0 else "")
        for i, a in enumerate(ins):
            top = out if i == 0 else f"{name}_s{i}"
            bottom = "VSS" if i == len(ins) - 1 else f"{name}_s{i + 1}"
            self.mos("nmos", f"MN{name}_{i}", x, y + 100 + 80 * i, top, a, bottom, wn, "")

    def nor(self, name, x, y, ins, out, wn, wp, note=""):
        """ins[0] sits at the supply end of the stack."""
        for i, a in enumerate(ins):
            top = "VDD" if i == 0 else f"{name}_s{i}"
            bottom = out if i == len(ins) - 1 else f"{name}_s{i + 1}"
            self.mos("pmos", f"MP{name}_{i}", x, y + 80 * i, bottom, a, top, wp,
                     note if i == 0 else "")
        for i, a in enumerate(ins):
            self.mos("nmos", f"MN{name}_{i}", x + 140 * i, y + 100 + 80 * len(ins), out, a,
                     "VSS", wn, "")

    def nor2_even(self, name, x, y, ins, out, wn, wp, note=""):
        """Two PMOS stacks of half width, the inputs swapped between them, so that
        either input sees the same stack node charge."""
        a, b = ins
        for i, (top, low) in enumerate([(a, b), (b, a)]):
            mid = f"{name}_s{i}"
            self.mos("pmos", f"MP{name}_{i}t", x + 140 * i, y, mid, top, "VDD", wp,
                     note if i == 0 else "")
            self.mos("pmos", f"MP{name}_{i}b", x + 140 * i, y + 80, out, low, mid, wp, "")
        for i, g in enumerate(ins):
            self.mos("nmos", f"MN{name}_{i}", x + 140 * i, y + 260, out, g, "VSS", wn, "")

    def gate_load(self, name, x, y, net, wn, wp, note):
        """Dummy gates on a net, channels tied to their rails."""
        self.mos("pmos", f"MP{name}", x, y, "VDD", net, "VDD", wp, note)
        self.mos("nmos", f"MN{name}", x, y + 100, "VSS", net, "VSS", wn, "")

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEADER + "\n".join(self.lines) + "\n")


class WiredSheet(Sheet):
    """Gates drawn with wires: stacks, outputs and inverter inputs are wired, and a label
    names each net once where it leaves the gate."""

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def device(self, kind, name, x, y, gate, w, note=""):
        """A transistor with only its bulk labelled; the caller wires the rest."""
        sym = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={L} w={w} "
                          f"ng=1 m=1 model={sym} spiceprefix=X}}")
        self.label(x + 20, y, "VSS" if kind == "nmos" else "VDD", True)
        if gate is not None:
            self.label(x - 20, y, gate, False)
        if note:
            self.text(note, x + 60, y - 10)

    def rail(self, x, y, net, up):
        """Stub from a pin to a supply label."""
        y2 = y - 20 if up else y + 20
        self.wire(x, y, x, y2)
        self.label(x, y2, net, True)

    def inv(self, name, x, y, a, out, wn, wp, note=""):
        self.device("pmos", f"MP{name}", x, y, None, wp, note)
        self.device("nmos", f"MN{name}", x, y + 120, None, wn)
        self.rail(x + 20, y - 30, "VDD", True)
        self.rail(x + 20, y + 150, "VSS", False)
        # output
        self.wire(x + 20, y + 30, x + 20, y + 60)
        self.wire(x + 20, y + 60, x + 20, y + 90)
        self.wire(x + 20, y + 60, x + 80, y + 60)
        self.label(x + 80, y + 60, out, True)
        # input
        self.wire(x - 20, y, x - 20, y + 60)
        self.wire(x - 20, y + 60, x - 20, y + 120)
        self.wire(x - 60, y + 60, x - 20, y + 60)
        self.label(x - 60, y + 60, a, False)

    def pull_up_parallel(self, name, x, y, ins, widths, note, top="VDD"):
        """PMOS side by side from a top net (a label at y - 50, or no label if top is None) to a
        node at y + 60; returns the node's right end."""
        for i, a in enumerate(ins):
            xi = x + 120 * i
            self.device("pmos", f"MP{name}_{i}", xi, y, a, widths[i], note if i == 0 else "")
            self.wire(xi + 20, y - 30, xi + 20, y - 50)
            self.wire(xi + 20, y + 30, xi + 20, y + 60)
            if i:
                self.wire(xi - 100, y - 50, xi + 20, y - 50)
                self.wire(xi - 100, y + 60, xi + 20, y + 60)
        if top is not None:
            self.label(x + 20, y - 50, top, True)
        return x + 20 + 120 * (len(ins) - 1)

    def pull_down_series(self, name, x, y, ins, widths):
        """NMOS stacked from a node at y - 30 down to VSS, ins[0] at the top."""
        for i, a in enumerate(ins):
            yi = y + 80 * i
            self.device("nmos", f"MN{name}_{i}", x, yi, a, widths[i])
            if i:
                self.wire(x + 20, yi - 50, x + 20, yi - 30)
        self.rail(x + 20, y + 80 * (len(ins) - 1) + 30, "VSS", False)

    def nand(self, name, x, y, ins, out, wn, wp, note=""):
        """ins[0] sits next to the output in the stack."""
        wps = wp if isinstance(wp, list) else [wp] * len(ins)
        right = self.pull_up_parallel(name, x, y, ins, wps, note)
        self.wire(x + 20, y + 60, x + 20, y + 90)
        self.pull_down_series(name, x, y + 120, ins, [wn] * len(ins))
        self.wire(right, y + 60, right + 60, y + 60)
        self.label(right + 60, y + 60, out, True)

    def nor(self, name, x, y, ins, out, wn, wp, note=""):
        """ins[0] sits at the supply end of the stack; wp may give one width an input."""
        wps = wp if isinstance(wp, list) else [wp] * len(ins)
        wns = wn if isinstance(wn, list) else [wn] * len(ins)
        for i, a in enumerate(ins):
            yi = y + 80 * i
            self.device("pmos", f"MP{name}_{i}", x, yi, a, wps[i], note if i == 0 else "")
            if i:
                self.wire(x + 20, yi - 50, x + 20, yi - 30)
        self.rail(x + 20, y - 30, "VDD", True)
        bottom = y + 80 * (len(ins) - 1) + 30
        ny = bottom + 90
        for i, a in enumerate(ins):
            xi = x + 120 * i
            self.device("nmos", f"MN{name}_{i}", xi, ny, a, wns[i])
            self.wire(xi + 20, ny - 30, xi + 20, ny - 60)
            self.wire(xi + 20, ny + 30, xi + 20, ny + 50)
            if i:
                self.wire(xi - 100, ny - 60, xi + 20, ny - 60)
                self.wire(xi - 100, ny + 50, xi + 20, ny + 50)
        self.wire(x + 20, bottom, x + 20, ny - 60)
        self.label(x + 20, ny + 50, "VSS", True)
        right = x + 20 + 120 * (len(ins) - 1)
        self.wire(right, ny - 60, right + 60, ny - 60)
        self.label(right + 60, ny - 60, out, True)

    def gate_load(self, name, x, y, net, wn, wp, note):
        """Dummy gates on a net, channels tied to their rails."""
        self.device("pmos", f"MP{name}", x, y, net, wp, note)
        self.device("nmos", f"MN{name}", x, y + 120, net, wn)
        self.wire(x + 20, y - 30, x + 20, y + 30)
        self.label(x + 20, y - 30, "VDD", True)
        self.wire(x + 20, y + 90, x + 20, y + 150)
        self.label(x + 20, y + 150, "VSS", True)


def ctrl():
    s = WiredSheet("ctrl: phase control, generated by scripts/gen_schematics.py")
    ports = [("ipin", "ACC"), ("ipin", "RD"), ("ipin", "WR"), ("ipin", "SAE"), ("ipin", "RST_N"),
             ("opin", "PCH_B"), ("opin", "WLEN"), ("opin", "WDEN"), ("opin", "DL_B"),
             ("iopin", "VDD"), ("iopin", "VSS")]
    for kind, net in ports:
        s.port(kind, net)
    s.text("PCH_B = ACC or WLEN or WDEN.  WLEN = REP and PCH_B, not SAE, not reset.  "
           "WDEN = WR and PCH_B and (ACC or WLEN), not reset.", -400, -380)
    s.text("DL_B falls with WLEN's gate in a read (REP, PCH_B, RD, RST_N) and is held low by "
           "SAE until ACC falls.", -400, -350)

    # precharge release
    s.text("precharge release", 0, -130, 0.25)
    s.nor("PN", 0, 0, ["ACC", "WLEN", "WDEN"], "PN", "0.5u", "0.8u",
          "stack 0.8u: a slow rise only turns precharge on")
    s.inv("PD", 500, 100, "PN", "PCH_B", "0.8u", "2.5u", "16 x 2.5 um of PMOS gate and 8.5 fF")
    s.inv("PS", 800, 100, "PCH_B", "PCHN", "0.3u", "0.6u")

    # reset, buffered for the two enable gates
    s.text("reset", 1200, -130, 0.25)
    s.inv("RS", 1200, 0, "RST_N", "RST", "1.5u", "4u",
          "4u PMOS: RST rises before the flops can move AQ")

    # replica of one predecoder path, with its loads
    s.text("predecoder replica", 0, 600, 0.25)
    s.inv("R1", 0, 700, "ACC", "R1", "0.2u", "0.4u", "address inverter, scaled")
    s.gate_load("L1", 300, 700, "R1", "0.3u", "0.2u", "second NAND2 input")
    s.nand("R2", 600, 700, ["R1", "VDD"], "R2", "0.3u", "0.2u", "predecode NAND2")
    s.inv("R3", 1100, 700, "R2", "R3", "0.3u", "0.6u", "line driver")
    s.gate_load("L3", 1400, 700, "R3", "1.2u", "0.48u", "four NAND3 inputs")
    s.cap("CR3", 1700, 760, "R3", "1.36f", "40 um of predecode line")
    s.inv("R4", 2000, 700, "R3", "REP", "0.5u", "1u", "drives both enable gates")

    # word-line enable: RST and SAE each end it in one gate
    s.text("word-line enable", 0, 1200, 0.25)
    s.nand("G", 0, 1300, ["REP", "PCH_B"], "WENB", "2u", "1u", "2u stack: WLEN rise")
    s.nor("WL", 500, 1300, ["RST", "SAE", "WENB"], "WLEN", ["4u", "12u", "2u"],
          ["20u", "16u", "10u"], "RST and SAE static in the rise: wide")
    s.text("SAE NMOS 12u: 16 NAND3 inputs and 40 um fall within 0.1 ns at ss", 700, 1700)

    # sense start, a twin of the enable gate, held by SAE
    s.text("sense start", 1400, 1200, 0.25)
    s.nand("K", 1400, 1300, ["RD", "RST_N"], "RDOKB", "0.3u", "0.3u", "static in an access")
    s.inv("KI", 1800, 1300, "RDOKB", "RDOK", "0.3u", "0.6u")
    x, y = 2200, 1300
    right = s.pull_up_parallel("S", x, y, ["REP", "PCH_B", "RDOK"], ["1.5u"] * 3,
                               "set in parallel, then hold: DL_B rises only when ACC and SAE are low")
    s.label(right, y + 60, "S_4", True)
    right = s.pull_up_parallel("HD", x, y + 150, ["SAE", "ACC"], ["3u"] * 2, "", top=None)
    s.wire(x + 20, y + 60, x + 20, y + 100)
    s.wire(x + 20, y + 210, x + 20, y + 240)
    s.wire(right, y + 210, right + 60, y + 210)
    s.label(right + 60, y + 210, "DL_B", True)
    s.pull_down_series("S", x, y + 270, ["REP", "PCH_B", "RDOK"], ["3u"] * 3)
    s.text("3u stack: DL_B falls with WENB", x + 60, y + 330)
    s.pull_down_series("HD", x + 300, y + 270, ["SAE", "ACC"], ["0.5u"] * 2)
    s.text("hold: narrow", x + 360, y + 260)
    s.wire(x + 320, y + 240, x + 20, y + 240)

    # write-driver enable: RST ends it in one gate
    s.text("write-driver enable", 0, 2000, 0.25)
    s.inv("W", 0, 2100, "WR", "WRB", "0.3u", "0.6u")
    s.nor("H", 300, 2100, ["ACC", "WLEN"], "HB", "0.3u", "0.6u")
    s.nor("E", 700, 2100, ["HB", "WRB", "PCHN"], "WD0", "0.3u", "0.8u",
          "rises after PCH_B, falls after WLEN")
    s.inv("W1", 1200, 2100, "WD0", "WD1", "0.4u", "0.8u")
    s.nor("W2", 1500, 2100, ["RST", "WD1"], "WDEN", "1.5u", "6u",
          "16 x 2 um of NMOS gate and 8.5 fF")
    return s


def row_decoder():
    s = Sheet("row_decoder: generated by scripts/gen_schematics.py")
    ports = [("ipin", f"AQ{i}") for i in range(4)] + [("ipin", "WLEN")]
    ports += [("opin", f"WL{i}") for i in range(16)] + [("iopin", "VDD"), ("iopin", "VSS")]
    for kind, net in ports:
        s.port(kind, net)
    # address inverters
    for i in range(4):
        s.inv(f"A{i}", 0, 300 * i, f"AQ{i}", f"AQB{i}", "1u", "2u",
              "2:1 P:N; drives two NAND2 inputs" if i == 0 else "")
    # predecoders: line k of group g is high when its two bits equal k
    for g, (lo, hi) in enumerate([(0, 1), (2, 3)]):
        for k in range(4):
            b0 = f"AQ{lo}" if k & 1 else f"AQB{lo}"
            b1 = f"AQ{hi}" if k & 2 else f"AQB{hi}"
            x, y = 400 + 700 * g, 600 * k
            line = f"P{g}{k}"
            first = g == 0 and k == 0
            s.nand(f"PD{g}{k}", x, y, [b1, b0], f"{line}B", "1.5u", "1u",
                   "stack 1.5u for the falling edge" if first else "")
            s.inv(f"PI{g}{k}", x + 350, y, f"{line}B", line, "1.5u", "3u",
                  "drives 4 NAND3 gates and 40 um" if first else "")
            s.cap(f"CP{g}{k}", x + 550, y + 50, line, "6.8f",
                  "40 um along the decoder" if first else "")
    # word lines: word n = 4*hi + lo, NAND3 of WLEN and one line of each predecoder
    for n in range(16):
        x, y = 2000, 500 * n
        first = n == 0
        s.nand(f"W{n}", x, y, ["WLEN", f"P1{n // 4}", f"P0{n % 4}"], f"WLB{n}", "1.5u",
               ["3u", "0.6u", "0.6u"],
               "3-stack 1.5u: WL rise; WLEN PMOS 3u: SAE ends the line within 0.2 ns at ss"
               if first else "")
        s.inv(f"D{n}", x + 500, y, f"WLB{n}", f"WL{n}", "6u", "4u",
              "4u PMOS: 32 access gates and 8 fF; 6u NMOS for the turn-off" if first else "")
    return s


def delay_line():
    s = Sheet("delay_line: generated by scripts/gen_schematics.py")
    ports = [("ipin", "DL_B"), ("ipin", "TRIM0"), ("ipin", "TRIM1"), ("ipin", "TRIM2"),
             ("opin", "SAE"), ("iopin", "VDD"), ("iopin", "VSS")]
    for kind, net in ports:
        s.port(kind, net)
    s.text("DL_B falls to start the line; TRIM = k enters it at stage k, and stage 7 drives SAE",
           -400, -360)

    # trim literals and one-hot selects, static
    for i in range(3):
        s.inv(f"T{i}", 0, 300 * i, f"TRIM{i}", f"TRIMB{i}", "0.3u", "0.6u",
              "static: minimum" if i == 0 else "")
    for k in range(8):
        lits = [f"TRIM{b}" if k >> b & 1 else f"TRIMB{b}" for b in (2, 1, 0)]
        s.nand(f"S{k}", 400 + 500 * (k % 4), 1000 + 400 * (k // 4), lits, f"SELB{k}", "0.3u",
               "0.3u", "SELB low selects the stage" if k == 0 else "")

    # stages: an OAI21 and an inverter each; stage k starts when DL_B falls and SELBk is low,
    # or when the stage before it has fired. Stages 8 and 9 have no entry: they give the
    # entry's slow edge to a stage inverter for every code, so the steps stay even, and they set
    # the line's base delay, which puts the 90 mV crossing at tt between codes 3 and 5.
    for j in range(10):
        prev = "VDD" if j == 0 else f"Y{j - 1}"
        select = "VDD" if j > 7 else f"SELB{j}"
        v, x = f"V{j}", 400 + 500 * j
        first = j == 0
        s.mos("pmos", f"MPA{j}", x, 2000, f"B{j}", "DL_B", "VDD", "1.2u",
              "entry, two in series: it is passed once by every code" if first else "")
        s.mos("pmos", f"MPB{j}", x, 2080, v, select, f"B{j}", "1.2u", "")
        s.mos("pmos", f"MPC{j}", x + 140, 2080, v, prev, "VDD", "2.5u",
              "2.5u: about 45 ps a stage at tt, 1.08 V, 125 C" if first else "")
        s.mos("nmos", f"MNA{j}", x, 2200, v, prev, f"A{j}", "0.5u", "")
        s.mos("nmos", f"MNB{j}", x, 2280, f"A{j}", "DL_B", "VSS", "0.4u",
              "restores in the low phase: narrow" if first else "")
        s.mos("nmos", f"MNC{j}", x + 140, 2280, f"A{j}", select, "VSS", "0.4u", "")
        if j < 9:
            s.inv(f"Y{j}", x, 2400, v, f"Y{j}", "1u", "0.3u",
                  "fast fall, weak pull-up" if first else "")

    # SAE driver from the last stage
    s.inv("O2", 5400, 2400, "V9", "SAEB", "2u", "1u", "taper into the driver")
    s.inv("O3", 5600, 2400, "SAEB", "SAE", "4u", "16u",
          "16 sense amplifiers, 80 um and the WLEN gate, about 110 fF")
    return s


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "xschem")
    os.makedirs(folder, exist_ok=True)
    for make in (row_decoder, delay_line, ctrl):
        make().write(os.path.join(folder, make.__name__ + ".sch"))


if __name__ == "__main__":
    main()
