import klayout.db as db

from ..errors import StepError
from ..kit import read_rules, rule
from ..units import database_units, text


class Canvas:
    """Draws the parts that every cell shares, in nm, on the layers that the template names."""

    def __init__(self, layout, cell, template, rules=None):
        self.layout = layout
        self.cell = cell
        self.template = template
        self.rules = rules if rules is not None else read_rules()
        self.layers = {name: layout.layer(number, datatype)
                       for name, (number, datatype) in template["layers"].items()}
        self.site = database_units(template["row"]["site_width"])
        self.height = database_units(template["row"]["height"])
        self.grid = self.rule("grid")

    def rule(self, name):
        return database_units(rule(self.rules, name), f"the rule {name}")

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise StepError(f"empty {layer} box ({left}, {bottom}; {right}, {top}) nm")
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(x, y)))

    # FRAME

    def frame(self, width):
        template = self.template
        half_rail = database_units(template["rail"]["width"]) // 2
        vss = database_units(template["rail"]["vss_centre"])
        vdd = database_units(template["rail"]["vdd_centre"])

        self.box("prBoundary", 0, 0, width, self.height)

        # rails with their pins
        for name, centre in (("VSS", vss), ("VDD", vdd)):
            self.pin(name, db.Box(0, centre - half_rail, width, centre + half_rail))

        # well ties under the rails, one contact a site
        tap = template["tap"]
        for bottom, top in ((tap["vss_bottom"], tap["vss_top"]), (tap["vdd_bottom"], tap["vdd_top"])):
            bottom, top = database_units(bottom), database_units(top)
            self.box("Activ", 0, bottom, width, top)
            middle = (bottom + top) // 2
            for site in range(width // self.site):
                self.contact(site * self.site + self.site // 2, middle)

        # wells and implants
        well = {key: database_units(value) for key, value in template["nwell"].items()}
        self.box("NWell", -well["overhang"], well["bottom"], width + well["overhang"], well["top"])
        implant = {key: database_units(value) for key, value in template["psd"].items()}
        overhang = implant["overhang"]
        self.box("pSD", -overhang, implant["tap_bottom"], width + overhang, implant["tap_top"])
        self.box("pSD", -overhang, implant["p_bottom"], width + overhang, implant["p_top"])

    # CONTACTS

    def contact(self, x, y):
        half = self.rule("Cnt_a") // 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def contact_column(self, x, bottom, top):
        """Contacts centred on x between the Activ edges bottom and top, covered by Metal1 with end caps."""
        size = self.rule("Cnt_a")
        pitch = size + self.rule("Cnt_b")
        room = top - bottom - 2 * self.rule("Cnt_c")
        if room < size:
            raise StepError(f"diffusion of {text(top - bottom)} um has no room for a contact (Cnt_a, Cnt_c)")
        count = (room - size) // pitch + 1
        first = (bottom + top) // 2 - ((count - 1) * pitch) // 2
        first -= first % self.grid
        for index in range(count):
            self.contact(x, first + index * pitch)
        cap = self.rule("M1_c1")
        low = first - size // 2 - cap
        high = first + (count - 1) * pitch + size // 2 + cap
        return self.box("Metal1", x - size // 2, low, x + size // 2, high)

    def gate_contact(self, x, y, poly_left, poly_right):
        """Cont on a GatPoly pad between the diffusions (Cnt_d poly enclosure)."""
        half = self.rule("Cnt_a") // 2 + self.rule("Cnt_d")
        self.box("GatPoly", min(poly_left, x - half), y - half, max(poly_right, x + half), y + half)
        return self.contact(x, y)

    # PINS

    def pin(self, name, box):
        self.box("Metal1", box.left, box.bottom, box.right, box.top)
        self.box("Metal1_pin", box.left, box.bottom, box.right, box.top)
        centre = box.center()
        self.label("Metal1_text", name, centre.x, centre.y)

    # DIFFUSION

    def strip(self, bottom, top, columns, gates):
        """One diffusion strip: contact columns at the x centres given, gates as (left, right) between them."""
        enclosure = self.rule("Cnt_c") + self.rule("Cnt_a") // 2
        left = columns[0] - enclosure
        right = columns[-1] + enclosure
        self.box("Activ", left, bottom, right, top)
        metal = [self.contact_column(x, bottom, top) for x in columns]
        spacing = self.rule("Cnt_f") + self.rule("Cnt_a") // 2
        for gate_left, gate_right in gates:
            if not any(x + spacing <= gate_left for x in columns) or not any(x - spacing >= gate_right for x in columns):
                raise StepError("a gate lies closer than Cnt_f to a diffusion contact")
        return db.Box(left, bottom, right, top), metal
