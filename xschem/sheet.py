"""Sheet writer for the regular schematics"""

HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# Pin offsets of the kit symbols (x, y) for rotation 0
MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
CAP_PINS = {"top": (0, -30), "bottom": (0, 30)}

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"'
CMIM_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l"'


class Sheet:
    """Devices stacked down columns, every pin joined by a net label"""

    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.x = 0
        self.y = 0

    def label(self, x, y, net, left):
        self.label_count += 1
        rotation = "0 0" if left else "2 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{layer=8}}")

    def port(self, kind, x, y, net, number):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def mos(self, kind, name, drain, gate, source, width, length, comment=None, fingers=1):
        x, y = self.x, self.y
        bulk = "VSS" if kind == "nmos" else "VDD"
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"w={width}u\nl={length}u\nng={fingers}\nmodel=sg13_lv_{kind}\n"
            f"spiceprefix=X\n{MOS_FORMAT}\n}}")
        pins = MOS_PINS[kind]
        for pin, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, left=(pin != "g"))
        if comment:
            self.text(x + 90, y - 20, comment)
        self.y += 100

    def cmim(self, name, top, bottom, side, comment=None):
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
            f"w={side}\nl={side}\nspiceprefix=X\n{CMIM_FORMAT}\n}}")
        self.label(x, y + CAP_PINS["top"][1], top, left=True)
        self.label(x, y + CAP_PINS["bottom"][1], bottom, left=True)
        if comment:
            self.text(x + 90, y - 20, comment)
        self.y += 100

    def cpara(self, name, net, femto, comment):
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name}\n"
            f"model=cparasitic\nC={femto}f\nspiceprefix=X\n}}")
        self.label(x, y - 30, net, left=True)
        self.label(x, y + 30, "VSS", left=True)
        self.text(x + 90, y - 20, comment)
        self.y += 100

    def column(self, x, y=0):
        self.x = x
        self.y = y

    def render(self):
        return "\n".join(HEADER + self.lines) + "\n"
