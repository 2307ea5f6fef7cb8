"""The fingers that a MOS instance line stands for.

Our own extraction writes the fingers that share their nets and parameters as one device of the kit, with their
count in m, which the kit's subcircuit hands to the model's mult. Each reader of a netlist that counts fingers
(the layout check, the start-up study, the loop-gain bench) counts them here.
"""


class FingerError(ValueError):
    """An m that is not one whole count of fingers."""


def finger_count(words, where):
    """The m of an instance line's words, 1 where none is given."""
    given = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
    if not given:
        return 1
    if len(given) > 1 or not given[0].isdigit() or int(given[0]) < 1:
        raise FingerError(f"{where}: m={'/'.join(given)} is not one whole count of fingers")
    return int(given[0])
