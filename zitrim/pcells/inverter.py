import klayout.db as db

from ..errors import StepError
from ..template import load
from ..units import UNITS_PER_MICRON, ceil_to, database_units, on_grid, text
from .parts import Canvas


class ZtInv(db.PCellDeclarationHelper):
    """Static inverter with one gate column, from the sizing result."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "N width (um)", default=0.74)
        self.param("ln", self.TypeDouble, "N length (um)", default=0.13)
        self.param("wp", self.TypeDouble, "P width (um)", default=1.12)
        self.param("lp", self.TypeDouble, "P length (um)", default=0.13)
        self.param("sites", self.TypeInt, "Width in sites, 0 for the least", default=0)
        self.param("template", self.TypeString, "Template", default="build/template.toml")

    def display_text_impl(self):
        return f"ZtInv(wn={self.wn}, ln={self.ln}, wp={self.wp}, lp={self.lp})"

    def produce_impl(self):
        # KLayout reports a failing PCell only on its console and leaves an empty cell, so we keep
        # the message for the layout step to raise.
        self.error = None
        try:
            draw_inverter(self.layout, self.cell, load(self.template),
                          self.wn, self.ln, self.wp, self.lp, self.sites)
        except Exception as error:
            self.error = str(error)
            raise

    @staticmethod
    def parameters(devices):
        """PCell parameters from the sizing result's devices."""
        kinds = {}
        for name, device in devices.items():
            if device["type"] in kinds:
                raise StepError(f"ZtInv draws one nmos and one pmos, and {name} is a second {device['type']}")
            kinds[device["type"]] = device
        if set(kinds) != {"nmos", "pmos"}:
            raise StepError("ZtInv needs one nmos and one pmos")
        for device in kinds.values():
            if device["fingers"] != 1:
                raise StepError("ZtInv draws single-finger devices")
        return {"wn": kinds["nmos"]["w"], "ln": kinds["nmos"]["l"],
                "wp": kinds["pmos"]["w"], "lp": kinds["pmos"]["l"]}


def draw_inverter(layout, cell, template, wn, ln, wp, lp, sites=0, rules=None):
    canvas = Canvas(layout, cell, template, rules)
    device_limits(canvas, wn, ln, "nmos")
    device_limits(canvas, wp, lp, "pmos")

    # heights against the template
    diffusion = template["diffusion"]
    wn, ln = database_units(wn, "the N width"), database_units(ln, "the N length")
    wp, lp = database_units(wp, "the P width"), database_units(lp, "the P length")
    if wn > database_units(diffusion["n_height_max"]) or wp > database_units(diffusion["p_height_max"]):
        raise StepError(f"a width of wn {text(wn)} or wp {text(wp)} um is taller than the row allows "
                        "and needs folding")
    n_top = database_units(diffusion["n_top"])
    n_bottom = n_top - wn
    p_bottom = database_units(diffusion["p_bottom"])
    p_top = p_bottom + wp
    gate_y = database_units(diffusion["gate_contact_centre"])

    # columns around one gate, centred in the cell
    length = max(ln, lp)
    contact = canvas.rule("Cnt_a")
    reach = length // 2 + canvas.rule("Cnt_f") + contact // 2
    reach = ceil_to(reach, canvas.grid)
    edge = reach + contact // 2 + canvas.rule("Cnt_c")
    margin = ceil_to(canvas.rule("Act_b") / 2, canvas.grid)
    least = -(-(2 * (edge + margin)) // canvas.site)
    sites = sites or least
    if sites < least:
        raise StepError(f"a gate of {text(length)} um needs {least} sites, not {sites}")
    width = sites * canvas.site
    gate_x = width // 2
    gate_x -= gate_x % 5
    source_x, drain_x = gate_x - reach, gate_x + reach

    canvas.frame(width)

    # devices
    _, n_metal = canvas.strip(n_bottom, n_top, [source_x, drain_x],
                              [(gate_x - ln // 2, gate_x + ln // 2)])
    _, p_metal = canvas.strip(p_bottom, p_top, [source_x, drain_x],
                              [(gate_x - lp // 2, gate_x + lp // 2)])
    extension = canvas.rule("Gat_c")
    canvas.box("GatPoly", gate_x - ln // 2, n_bottom - extension, gate_x + ln // 2, gate_y)
    canvas.box("GatPoly", gate_x - lp // 2, gate_y, gate_x + lp // 2, p_top + extension)

    # sources to the rails
    half_rail = database_units(template["rail"]["width"]) // 2
    vss = database_units(template["rail"]["vss_centre"])
    vdd = database_units(template["rail"]["vdd_centre"])
    canvas.box("Metal1", n_metal[0].left, vss + half_rail - 5, n_metal[0].right, n_metal[0].top)
    canvas.box("Metal1", p_metal[0].left, p_metal[0].bottom, p_metal[0].right, vdd - half_rail + 5)

    # output strip over the drains, widened to reach a routing grid line
    access = access_half_width(canvas)
    spacing = canvas.rule("M1_b")
    grid = canvas.site
    output_line = drain_x // grid * grid
    output_left = min(drain_x - contact // 2, output_line - access)
    output_right = max(drain_x + contact // 2, output_line + access)
    output = db.Box(output_left, n_metal[1].bottom, output_right, p_metal[1].top)

    # input pad left of the output, on the grid line before it
    input_line = output_line - grid
    input_right = output_left - spacing
    input_left = min(input_line - access, input_right - pad_width(canvas))
    pad_half = contact // 2 + canvas.rule("M1_c1")
    pad = db.Box(input_left, gate_y - pad_half, input_right, gate_y + pad_half)
    if input_right < input_line + access:
        raise StepError("the input pin cannot reach its routing grid line")
    contact_x = max(input_line, pad.left + contact // 2 + canvas.rule("M1_c1"))
    contact_x = min(contact_x, pad.right - contact // 2 - canvas.rule("M1_c1"))
    canvas.gate_contact(contact_x, gate_y, contact_x, gate_x + length // 2)
    check_gap(pad, [n_metal[0], p_metal[0]], spacing)

    canvas.pin("A", pad)
    canvas.pin("Y", output)
    return width


def device_limits(canvas, width, length, kind):
    least_width = canvas.rule(f"{kind}_minW")
    least_length = canvas.rule(f"{kind}_minL")
    on_grid(width, canvas.grid, f"{kind} width")
    on_grid(length, canvas.grid, f"{kind} length")
    if database_units(width) < least_width:
        raise StepError(f"{kind} width {width} um is below the kit's least {text(least_width)} um")
    if database_units(length) < least_length:
        raise StepError(f"{kind} length {length} um is below the kit's least {text(least_length)} um")


def access_half_width(canvas):
    """Half the Metal1 needed around a grid line for a Via1 with its Metal1 end caps."""
    return canvas.rule("V1_a") // 2 + canvas.rule("V1_c1")


def pad_width(canvas):
    """Least Metal1 width for a pad of Cnt_a plus end caps that meets the Metal1 area rule M1_d."""
    height = canvas.rule("Cnt_a") + 2 * canvas.rule("M1_c1")
    area = canvas.rules["M1_d"] * UNITS_PER_MICRON ** 2
    return ceil_to(round(area / height), canvas.grid)


def check_gap(pad, neighbours, spacing):
    for box in neighbours:
        if box.left < pad.right and pad.left < box.right:
            gap = max(box.bottom - pad.top, pad.bottom - box.top)
            if gap < spacing:
                raise StepError(f"the input pad lies {text(gap)} um from a source contact's Metal1, "
                                f"closer than M1_b")
