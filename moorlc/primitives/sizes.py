"""Checks on the sizes that a generator is given, before anything is drawn."""


def check_grid(tech, label, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{label} must be a number in um, not {value!r}")
    if not tech.on_grid(value):
        raise ValueError(f"{label} {value:g} um is off the {tech.grid * 1000:g} nm grid (Grid Rules, Section 3.1 of the SG13G2 Layout Rules)")


def check_min(tech, label, value, rule, least=None):
    """value must be at least the rule's value, or least where a combination of rules is meant."""
    bound = tech.rule(rule) if least is None else least
    if value < bound - 1e-9:
        raise ValueError(f"{label} {value:g} um is under {rule} ({bound:g} um)")


def check_count(label, value, multiple=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{label} must be a whole number of at least 1, not {value!r}")
    if value % multiple:
        raise ValueError(f"{label} must be a multiple of {multiple}, not {value}")


def check_fingers(tech, finger_width, length, ring_width, dummies):
    """Sizes that every row of gate fingers in a tap ring shares."""
    for label, value in (("finger width", finger_width), ("length", length), ("ring width", ring_width)):
        check_grid(tech, label, value)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ValueError(f"dummies must be a whole number of at least 0, not {dummies!r}")
    check_min(tech, "length", length, "Gat.a1")
    contacted = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
    check_min(tech, "finger width", finger_width, "Cnt.c", contacted)
    check_min(tech, "ring width", ring_width, "Cnt.c", contacted)
