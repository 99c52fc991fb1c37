"""Tiny xschem text writer: devices placed on a grid, pins joined by labels."""

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
GEOM = "ad=\"'W*0.29'\" pd=\"'2*(W+0.29)'\" as=\"'W*0.29'\" ps=\"'2*(W+0.29)'\" nrd=\"'0.29/W'\" nrs=\"'0.29/W'\" sa=0 sb=0 sd=0"


class Sheet:
    def __init__(self):
        self.lines = []
        self.pins = []
        self.count = 0
        self.slot = 0

    def _lab(self, x, y, net):
        self.count += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.count, net))

    def text(self, x, y, words):
        self.lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (words, x, y))

    def mos(self, name, model, w, l, d, g, s, b, note=None, nf=1):
        col, row = self.slot % 8, self.slot // 8
        self.slot += 1
        x, y = 400 * col, 300 * row
        kind = "sky130_fd_pr/%s.sym" % model
        self.lines.append("C {%s} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 %s model=%s spiceprefix=X}"
                          % (kind, x, y, name, l, w, nf, GEOM, model))
        nmos = model.startswith("nfet")
        self._lab(x + 20, y - 30 if nmos else y + 30, d)
        self._lab(x - 20, y, g)
        self._lab(x + 20, y + 30 if nmos else y - 30, s)
        self._lab(x + 20, y, b)
        if note:
            self.text(x + 40, y - 60, note)

    def wire(self, name, net, femto, note=None):
        """Estimated wire capacitance to VSS (not a drawn device)."""
        col, row = self.slot % 8, self.slot // 8
        self.slot += 1
        x, y = 400 * col, 300 * row
        self.lines.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%gf}" % (x, y, name, femto))
        self._lab(x, y - 30, net)
        self._lab(x, y + 30, "VSS")
        if note:
            self.text(x + 40, y - 60, note)

    def pin(self, net, kind="iopin"):
        self.count += 1
        y = -300 - 40 * len(self.pins)
        self.pins.append(net)
        self.lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, y, self.count, net))

    def write(self, path):
        with open(path, "w") as out:
            out.write(HEAD + "\n".join(self.lines) + "\n")
