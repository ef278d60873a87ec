# ==============================================================================
# printed.py                  Figures that a post script printed
# ==============================================================================


def figures(text):
    """Every 'name = number' line of the text, by name."""
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found
