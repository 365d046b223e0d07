"""Writes an xschem schematic from a device list: every pin tied by a lab_pin label on its pin
point, no wires. The leaf cells' .sch files in xschem/ are written by the scripts beside this
one (xschem/gen/CELL.py), which hold the sizes and the reason for each beside the device; rerun
a script after changing it (`make schematics`), then `make netlist`.

Pin points of the kit's symbols at rotation 0, device placed at (x, y):
  sg13_lv_nmos: D (x+20, y-30), G (x-20, y), S (x+20, y+30), B (x+20, y)
  sg13_lv_pmos: S (x+20, y-30), G (x-20, y), D (x+20, y+30), B (x+20, y)
  cap_cpara, cap_cmim, rhigh, rppd: first pin (x, y-30), second (x, y+30)
The subcircuit's port order is the order of the pin instances.
"""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYMBOL = {"io": "iopin.sym", "i": "ipin.sym", "o": "opin.sym",
              "iopin": "iopin.sym", "ipin": "ipin.sym", "opin": "opin.sym"}
# The kit's rhigh and rppd symbols compute their value for the netlist from w, l and b.
RES_VALUE = {
    "rhigh": "expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )",
}


class Sch:
    def __init__(self, generator, cols=8, dx=300, dy=340):
        self.generator, self.cols, self.dx, self.dy = generator, cols, dx, dy
        self.lines, self.labels, self.slot, self.names, self.count = [], 0, 0, set(), 0

    def _place(self, name):
        if name in self.names:
            raise ValueError(f"{name} is placed twice")
        self.names.add(name)
        x, y = self.dx * (self.slot % self.cols), self.dy * (self.slot // self.cols) + 200
        self.slot += 1
        return x, y

    def lab(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x - 60} {y + 50} 0 0 0 0.15 0.15 {{}}")

    def mos(self, kind, name, d, g, s, w, l=0.13, m=1, ng=1, b=None, note=""):
        """kind 'n' or 'p'; the body defaults to VSS or VDD. Sizes in um."""
        kind = {"n": "nmos", "p": "pmos"}.get(kind, kind)
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"{name}: kind is n or p")
        x, y = self._place(name)
        b = b or ("VSS" if kind == "nmos" else "VDD")
        self.count += m
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m={m} "
                          f"model=sg13_lv_{kind} spiceprefix=X}}")
        self.note(x, y, note)
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.lab(x + 20, y - 30, top)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y + 30, bottom)
        self.lab(x + 20, y, b)

    def _two(self, name, a, b, symbol, attributes, note):
        x, y = self._place(name)
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {attributes}}}")
        self.note(x, y, note)
        self.lab(x, y - 30, a)
        self.lab(x, y + 30, b)

    def cpara(self, name, a, b, c, note=""):
        """An estimated wire load: the kit's cap_cpara, which follows the corner."""
        self._two(name, a, b, "cap_cpara", f"model=cparasitic C={c} spiceprefix=X", note)

    def cmim(self, name, a, b, w, l=None, m=1, note=""):
        """A MIM capacitor, sides in um (about 1.5 fF/um2)."""
        self._two(name, a, b, "cap_cmim", f"model=cap_cmim w={w}e-6 l={l or w}e-6 m={m} spiceprefix=X", note)

    def res(self, model, name, a, b, l, w=0.5, body="VSS", note=""):
        """A poly resistor (rhigh or rppd), sizes in um."""
        value = f' value=\\"{RES_VALUE[model]}\\"' if model in RES_VALUE else ""
        self._two(name, a, b, model, f"w={w}e-6 l={l}e-6 model={model} body={body} spiceprefix=X b=0 m=1{value}", note)

    def pins(self, ports):
        """[(kind, net)], kind io/i/o: the subcircuit's ports in order."""
        for i, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{PIN_SYMBOL[kind]}}} -500 {-400 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    def text(self, text, y=-800):
        self.lines.append(f"T {{{text}}} -500 {y} 0 0 0 0.25 0.25 {{}}")

    # static CMOS gates on the VDD/VSS rails
    def inv(self, nm, a, y, wn, wp, m=1, ng=1, note=""):
        self.mos("p", "MP" + nm, y, a, "VDD", wp, m=m, ng=ng, note=note)
        self.mos("n", "MN" + nm, y, a, "VSS", wn, m=m, ng=ng)

    def nand2(self, nm, a, b, y, wn, wp, note=""):
        """a is the fast input (its NMOS next to the output), b the slow or static one."""
        self.mos("p", "MP" + nm + "a", y, a, "VDD", wp, note=note)
        self.mos("p", "MP" + nm + "b", y, b, "VDD", wp)
        self.mos("n", "MN" + nm + "a", y, a, "x" + nm, wn)
        self.mos("n", "MN" + nm + "b", "x" + nm, b, "VSS", wn)

    def nand2s(self, nm, a, b, y, wn, wp, note=""):
        """A symmetric NAND2: two half-width NMOS stacks, a on top in one and b in the other, so both
        inputs see one delay (both are signal inputs)."""
        self.mos("p", "MP" + nm + "a", y, a, "VDD", wp, note=note)
        self.mos("p", "MP" + nm + "b", y, b, "VDD", wp)
        self.mos("n", "MN" + nm + "a1", y, a, "x" + nm + "1", round(wn / 2, 3))
        self.mos("n", "MN" + nm + "b1", "x" + nm + "1", b, "VSS", round(wn / 2, 3))
        self.mos("n", "MN" + nm + "b2", y, b, "x" + nm + "2", round(wn / 2, 3))
        self.mos("n", "MN" + nm + "a2", "x" + nm + "2", a, "VSS", round(wn / 2, 3))

    def nand3(self, nm, a, b, c, y, wa, wb, wp, wpa, note=""):
        """NAND3: a (the signal) on the NMOS next to y, b and c static enables below it (wider: the
        stack costs a little delay, not input load on a). wpa: a's PMOS; wp: the enables' PMOS."""
        self.mos("p", "MP" + nm + "a", y, a, "VDD", wpa, note=note)
        self.mos("p", "MP" + nm + "b", y, b, "VDD", wp)
        self.mos("p", "MP" + nm + "c", y, c, "VDD", wp)
        self.mos("n", "MN" + nm + "a", y, a, "x" + nm, wa)
        self.mos("n", "MN" + nm + "b", "x" + nm, b, "w" + nm, wb)
        self.mos("n", "MN" + nm + "c", "w" + nm, c, "VSS", wb)

    def nor2(self, nm, a, b, y, wn, wp, note=""):
        self.mos("p", "MP" + nm + "b", "x" + nm, b, "VDD", wp, note=note)
        self.mos("p", "MP" + nm + "a", y, a, "x" + nm, wp)
        self.mos("n", "MN" + nm + "a", y, a, "VSS", wn)
        self.mos("n", "MN" + nm + "b", y, b, "VSS", wn)

    def write(self, path):
        """Writes the schematic, headed by a note that names its generator; returns the MOS count."""
        head = f"T {{Written by xschem/gen/{self.generator}: edit that script, not this file.}} -500 -900 0 0 0 0.2 0.2 {{}}"
        with open(path, "w") as stream:
            stream.write(HEADER + head + "\n" + "\n".join(self.lines) + "\n")
        return self.count
