"""Type out a leaf xschem schematic from a device list.

One helper for every generated sheet (bias, if_amp and the LO chain): devices
are placed down columns, each pin joined to its net by a label, with the
reason for a size written beside the device.
"""

GEOM = ('ad="\'W*0.29\'" pd="\'2*(W+0.29)\'" as="\'W*0.29\'" ps="\'2*(W+0.29)\'" '
        'nrd="\'0.29/W\'" nrs="\'0.29/W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0
        self.pins = []
        self.x = 0
        self.y = 0

    def label(self, x, y, net):
        self.count += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.count, net))

    def spot(self):
        x, y = self.x, self.y
        self.y += 160
        if self.y > 1500:
            self.y = 0
            self.x += 400
        return x, y

    def text(self, x, y, words):
        self.lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (words, x, y))

    def note(self, words, x=None, y=None):
        """A heading at the next spot down the column, or at x, y."""
        if x is None:
            x, y = self.spot()
            self.y -= 100
        self.text(x, y, words)

    def _aside(self, note, x, y):
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x, y))

    def mos(self, name, model, w, l, d, g, s, b, note=None, nf=1):
        x, y = self.spot()
        self.mos_at(x, y, name, model, w, l, d, g, s, b, note, nf)

    def mos_at(self, x, y, name, model, w, l, d, g, s, b, note=None, nf=1):
        """A device at x, y; a pin given as None is left for a wire to reach."""
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 %s "
                          "model=%s spiceprefix=X}" % (model, x, y, name, l, w, nf, GEOM, model))
        if model.startswith("nfet"):
            pins = ((x + 20, y - 30, d), (x + 20, y + 30, s))
        else:
            pins = ((x + 20, y + 30, d), (x + 20, y - 30, s))
        for px, py, net in pins + ((x - 20, y, g), (x + 20, y, b)):
            if net is not None:
                self.label(px, py, net)
        self._aside(note, x + 60, y - 20)

    def line(self, *points):
        """Wires through the points in turn; a net joins where ends meet."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append("N %d %d %d %d {}" % (x1, y1, x2, y2))

    def res(self, name, p, m, b, w, l, note=None):
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s "
                          "model=res_high_po spiceprefix=X mult=1}" % (x, y, name, w, l))
        self.label(x, y - 30, p); self.label(x, y + 30, m); self.label(x - 20, y, b)
        self._aside(note, x + 40, y - 20)

    def tie(self, name, p, m, note=None):
        """Metal 1 net tie, 1 x 1 um (about 0.1 ohm): one wire that carries two net names."""
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/res_generic_m1.sym} %d %d 0 0 {name=%s W=1 L=1 "
                          "model=res_generic_m1 mult=1}" % (x, y, name))
        self.label(x, y - 30, p); self.label(x, y + 30, m)
        self._aside(note, x + 40, y - 20)

    def cap(self, name, top, bottom, w, l, note=None):
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 "
                          "W=%s L=%s MF=1 spiceprefix=X}" % (x, y, name, w, l))
        self.label(x, y - 30, top); self.label(x, y + 30, bottom)
        self._aside(note, x + 40, y - 20)

    def wire(self, name, net, femto, note=None):
        """Estimated wire capacitance to VSS: a simulation load, not a drawn device."""
        x, y = self.spot()
        self.lines.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%gf}" % (x, y, name, femto))
        self.label(x, y - 30, net); self.label(x, y + 30, "VSS")
        self._aside(note, x + 40, y - 20)

    def pin(self, net, kind="iopin"):
        self.count += 1
        self.lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (
            kind, 40 * len(self.pins), self.count, net))
        self.pins.append(net)

    def ports(self, pins):
        for kind, net in pins:
            self.pin(net, kind)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
