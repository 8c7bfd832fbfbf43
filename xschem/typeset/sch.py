"""A small writer of xschem leaf schematics and symbols, with labels on the pins in place of wires."""

from pathlib import Path

HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOSATTR = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
           'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
           'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self, cols=6, dx=440, dy=320):
        self.lines = []
        self.n = 0
        self.p = 0
        self.cols, self.dx, self.dy = cols, dx, dy
        self.ports = []

    def slot(self):
        """The next free place on the grid, where a device's origin goes."""
        x = (self.n % self.cols) * self.dx + 60
        y = (self.n // self.cols) * self.dy + 60
        self.n += 1
        return x, y

    def lab(self, x, y, net, left=False):
        self.p += 1
        flip = "0 0" if left else "0 1"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.p} sig_type=std_logic lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, W, L, nf, d, g, s, b, note):
        x, y = self.slot()
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult=1 "
                          f"{MOSATTR} model={model} spiceprefix=X}}")
        top, bot = (d, s) if kind == "n" else (s, d)
        self.lab(x + 20, y - 30, top)
        self.lab(x + 20, y + 30, bot)
        self.lab(x - 20, y, g, left=True)
        self.lab(x + 20, y, b)
        self.note(x - 50, y + 70, note)

    def res(self, name, W, L, p, m, b, note):
        x, y = self.slot()
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} "
                          f"model=res_high_po spiceprefix=X mult=1}}")
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        self.lab(x - 20, y, b, left=True)
        self.note(x - 50, y + 70, note)

    def poly(self, name, W, L, p, m, note):
        x, y = self.slot()
        self.lines.append(f"C {{sky130_fd_pr/res_generic_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} "
                          f"model=res_generic_po spiceprefix=X mult=1}}")
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        self.note(x - 50, y + 70, note)

    def diode(self, name, area, perim, anode, cathode, note):
        x, y = self.slot()
        self.lines.append(f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 {{name={name} model=diode_pw2nd_05v5 "
                          f"area={area} perim={perim} spiceprefix=X}}")
        self.lab(x, y + 30, anode)
        self.lab(x, y - 30, cathode)
        self.note(x - 50, y + 70, note)

    def cap(self, name, W, L, c0, c1, note):
        x, y = self.slot()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={W} L={L} MF=1 spiceprefix=X}}")
        self.lab(x, y - 30, c0)
        self.lab(x, y + 30, c1)
        self.note(x - 50, y + 70, note)

    def port(self, net):
        self.ports.append(net)

    def write(self, path, title):
        out = [HDR.rstrip("\n")]
        out.append(f"T {{{title}}} -420 -160 0 0 0.4 0.4 {{}}")
        out.append(f"T {{typed out by xschem/typeset/{Path(path).stem}.py: edit the sizes there}} -420 -110 0 0 0.25 0.25 {{}}")
        for i, net in enumerate(self.ports):
            out.append(f"C {{iopin.sym}} -300 {i * 40} 0 1 {{name=p{i + 1} lab={net}}}")
        out += self.lines
        with open(path, "w") as f:
            f.write("\n".join(out) + "\n")


def symbol(path, ports, left, name_hint=""):
    """Pins in port order; the first `left` ports go on the left side."""
    right = len(ports) - left
    rows = max(left, right)
    h = 20 * rows + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out.append(f"P 4 5 -80 {-h // 2} 80 {-h // 2} 80 {h // 2} -80 {h // 2} -80 {-h // 2} {{}}")
    for i, net in enumerate(ports):
        if i < left:
            y = -h // 2 + 20 + 20 * i
            out.append(f"L 4 -100 {y} -80 {y} {{}}")
            out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir=inout}}")
            out.append(f"T {{{net}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            y = -h // 2 + 20 + 20 * (i - left)
            out.append(f"L 4 80 {y} 100 {y} {{}}")
            out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={net} dir=inout}}")
            out.append(f"T {{{net}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} 0 {-h // 2 - 20} 0 0 0.3 0.3 {{hcenter=true}}")
    out.append(f"T {{@name}} 0 {h // 2 + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def length(r, w):
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    body = r - 345.8312 / (weff + 0.1558)
    return round(body * weff / 317.3885 - 0.247, 2)
