# ------------------------------------------------------------------
# schematic.py   Leaf schematic writer for the generators
# ------------------------------------------------------------------

import os
import sys

# Kind: model, minimum length
MODELS = {
    "n":  ("nfet_01v8",     0.15),
    "p":  ("pfet_01v8",     0.15),
    "nl": ("nfet_01v8_lvt", 0.15),
    "pl": ("pfet_01v8_lvt", 0.35),
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}

COLUMN_PITCH = 420
ROW_PITCH    = 200
DEVICE_X     = 400
PORT_X       = -200
PORT_Y       = -200
PORT_PITCH   = 40


# Gate devices are named in one of two ways, and each cell keeps its own so
# that its netlist names hold. With naming "prefix" an inverter tagged 1 is
# MP1 and MN1, pull-up devices come first and stack nodes are named after the
# output (y_s1). With naming "suffix" it is 1p and 1n, pull-down devices come
# first and stack nodes are named after the gate (tag_m, tag_m1).
class Schematic:

    def __init__(self, name, description, columns=6, digits=4, naming="prefix"):
        self.name = name
        self.description = description
        self.columns = columns
        self.digits = digits
        self.naming = naming
        self.ports = []
        self.lines = []
        self.labels = 0
        self.column = 0
        self.row_y = 0

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def number(self, value):
        return ("%.*f" % (self.digits, value)).rstrip("0").rstrip(".")

    def _place(self):
        x = DEVICE_X + self.column * COLUMN_PITCH
        y = self.row_y
        self.column += 1
        if self.column >= self.columns:
            self.column = 0
            self.row_y += ROW_PITCH
        return x, y

    def _label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.labels, net))

    def _note(self, note, x, y):
        if note:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x, y))

    def section(self, title):
        if self.column:
            self.column = 0
            self.row_y += ROW_PITCH
        self.row_y += 60
        self.lines.append("T {%s} 380 %d 0 0 0.5 0.5 {}" % (title, self.row_y - 110))
        self.row_y += 40

    def port(self, direction, *nets):
        for net in nets:
            self.ports.append((direction, net))

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def mos(self, name, kind, d, g, s, b, w, l=None, note="", mult=1):
        model, minimum = MODELS[kind]
        l = minimum if l is None else l
        area = self.number(0.29 * w)
        perimeter = self.number(2 * (w + 0.29))
        x, y = self._place()
        self.lines.append(
            "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=%d ad=%s pd=%s as=%s ps=%s "
            "nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X}"
            % (model, x, y, name, self.number(l), self.number(w), mult, area, perimeter, area, perimeter, model))

        # PMOS symbols have the source on top
        top, bottom = (s, d) if kind.startswith("p") else (d, s)
        self._label(x + 20, y - 30, top)
        self._label(x - 20, y, g, 0)
        self._label(x + 20, y + 30, bottom)
        self._label(x + 20, y, b)
        self._note(note, x + 60, y - 60)

    def cap(self, name, c0, c1, w, l, note=""):
        x, y = self._place()
        self.lines.append(
            "C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
            % (x, y, name, self.number(w), self.number(l)))
        self._label(x, y - 30, c0)
        self._label(x, y + 30, c1)
        self._note(note, x + 60, y - 60)

    def wire(self, name, p, m, value, note):
        x, y = self._place()
        self.lines.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="wire estimate"}'
                          % (x, y, name, value))
        self._label(x, y - 30, p)
        self._label(x, y + 30, m)
        self._note(note, x + 40, y - 60)

    # ------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------

    def _device(self, tag, channel, letter=""):
        if self.naming == "prefix":
            return "M%s%s%s" % (channel.upper(), tag, letter)
        return "%s%s%s" % (tag, channel, letter)

    def _stack(self, tag, y, count):
        if self.naming == "prefix":
            return ["%s_s%d" % (y, index + 1) for index in range(count)]
        if count == 1:
            return [tag.lower() + "_m"]
        return ["%s_m%d" % (tag.lower(), index + 1) for index in range(count)]

    def _emit(self, pull_up, pull_down):
        groups = [pull_up, pull_down]
        if self.naming != "prefix":
            groups.reverse()
        for group in groups:
            for device, note in group:
                self.mos(*device, note=note)

    def inverter(self, tag, a, y, wn, wp, note_n, note_p="", vdd="vdd", vss="vss"):
        self._emit([((self._device(tag, "p"), "p", y, a, vdd, vdd, wp), note_p)],
                   [((self._device(tag, "n"), "n", y, a, vss, vss, wn), note_n)])

    # The gate's note goes beside its first device, the others get their role.
    def _gate(self, note, pull_up, up_role, pull_down, down_role):
        up = [(device, up_role) for device in pull_up]
        down = [(device, down_role) for device in pull_down]
        first = up if self.naming == "prefix" else down
        first[0] = (first[0][0], note)
        self._emit(up, down)

    def nand(self, tag, inputs, y, wn, wp, note, vdd="vdd", vss="vss"):
        chain = [y] + self._stack(tag, y, len(inputs) - 1) + [vss]
        pull_up = []
        pull_down = []
        for index, a in enumerate(inputs):
            letter = "abc"[index]
            pull_up.append((self._device(tag, "p", letter), "p", y, a, vdd, vdd, wp))
            pull_down.append((self._device(tag, "n", letter), "n", chain[index], a, chain[index + 1], vss, wn))
        self._gate(note, pull_up, "parallel pull-up", pull_down, "series pull-down, %d high" % len(inputs))

    def nor(self, tag, inputs, y, wn, wp, note, vdd="vdd", vss="vss"):
        chain = [vdd] + self._stack(tag, y, len(inputs) - 1) + [y]
        pull_up = []
        pull_down = []
        for index, a in enumerate(inputs):
            letter = "abc"[index]
            pull_up.append((self._device(tag, "p", letter), "p", chain[index + 1], a, chain[index], vdd, wp))
            pull_down.append((self._device(tag, "n", letter), "n", y, a, vss, vss, wn))
        self._gate(note, pull_up, "series pull-up", pull_down, "parallel pull-down")

    def transmission_gate(self, tag, a, b, g, gb, wn, wp, note_n, note_p="", lvt=True, ln=0.15, lp=0.35):
        self.mos(self._device(tag, "n"), "nl" if lvt else "n", a, g, b, "vss", wn, ln, note_n)
        self.mos(self._device(tag, "p"), "pl" if lvt else "p", a, gb, b, "vdd", wp, lp, note_p)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def text(self):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append("T {%s.sch   %s\ngenerated by xschem/generate/%s.py} -400 -300 0 0 0.4 0.4 {}"
                     % (self.name, self.description, self.name))
        for index, (direction, net) in enumerate(self.ports):
            lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}"
                         % (PIN_SYMBOLS[direction], PORT_X, PORT_Y + PORT_PITCH * index, index + 1, net))
        return "\n".join(lines + self.lines) + "\n"

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, self.name + ".sch"), "w") as output:
            output.write(self.text())


def main(build):
    if len(sys.argv) != 2:
        sys.exit("usage: %s OUTPUT_FOLDER" % os.path.basename(sys.argv[0]))
    build().write(sys.argv[1])
