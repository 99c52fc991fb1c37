"""Type out a leaf xschem schematic from a device list."""

MOS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p",
       "pfet_01v8_hvt": "p"}
GEOM = ('ad="\'W*0.29\'" pd="\'2*(W+0.29)\'" as="\'W*0.29\'" ps="\'2*(W+0.29)\'" '
        'nrd="\'0.29/W\'" nrs="\'0.29/W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0
        self.x = 0
        self.y = 0
        self.column = 0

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

    def note(self, text, x=None, y=None):
        if x is None:
            x, y = self.spot()
            self.y -= 100
        self.lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (text, x, y))

    def mos(self, name, model, d, g, s, b, w, l, note=None):
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=1 %s "
                          "model=%s spiceprefix=X}" % (model, x, y, name, l, w, GEOM, model))
        if MOS[model] == "n":
            self.label(x + 20, y - 30, d); self.label(x + 20, y + 30, s)
        else:
            self.label(x + 20, y + 30, d); self.label(x + 20, y - 30, s)
        self.label(x - 20, y, g); self.label(x + 20, y, b)
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 60, y - 20))

    def res(self, name, p, m, b, w, l, note=None):
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s "
                          "model=res_high_po spiceprefix=X mult=1}" % (x, y, name, w, l))
        self.label(x, y - 30, p); self.label(x, y + 30, m); self.label(x - 20, y, b)
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y - 20))

    def tie(self, name, p, m, note=None):
        """Metal 1 net tie, 1 x 1 um (about 0.1 ohm): one wire that carries two net names."""
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/res_generic_m1.sym} %d %d 0 0 {name=%s W=1 L=1 "
                          "model=res_generic_m1 mult=1}" % (x, y, name))
        self.label(x, y - 30, p); self.label(x, y + 30, m)
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y - 20))

    def cap(self, name, top, bottom, w, l, note=None):
        x, y = self.spot()
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 "
                          "W=%s L=%s MF=1 spiceprefix=X}" % (x, y, name, w, l))
        self.label(x, y - 30, top); self.label(x, y + 30, bottom)
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y - 20))

    def ports(self, pins):
        for index, (kind, net) in enumerate(pins):
            self.count += 1
            self.lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, index * 40, self.count, net))

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
