#!/usr/bin/env python3
"""Size and pin table of a LEF macro, in reStructuredText for the datasheet."""
import argparse
import sys

# a pin this close to an edge of the macro is on that side
EDGE_UM = 1.0

# statements that carry nothing for the table
IGNORED = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE",
           "CLASS", "FOREIGN", "SITE", "SYMMETRY", "SHAPE", "PROPERTY", "ANTENNAGATEAREA",
           "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA",
           "ANTENNAMODEL", "ANTENNAMAXAREACAR", "ANTENNAMAXCUTCAR", "ANTENNAMAXSIDEAREACAR"}


class LefError(Exception):
    pass


def numbers(words, count, line_number):
    if len(words) != count:
        raise LefError(f"line {line_number}: expected {count} numbers, found {' '.join(words) or 'none'}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise LefError(f"line {line_number}: not a number in {' '.join(words)}")


def read_macro(text):
    """The one macro of a LEF: name, size, origin and pins with their rectangles."""
    macro = None
    pin = None
    layer = None
    block = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0].upper()

        # blocks
        if keyword == "END":
            if not block:
                if words[1:] == ["LIBRARY"]:
                    continue
                raise LefError(f"line {line_number}: END outside any block")
            kind, name = block.pop()
            if len(words) > 1 and words[1] != name:
                raise LefError(f"line {line_number}: END {words[1]} closes {kind} {name}")
            if kind == "PIN":
                pin = None
            layer = None
            continue
        if keyword in ("MACRO", "PIN"):
            if len(words) != 2:
                raise LefError(f"line {line_number}: {keyword} needs one name")
            if keyword == "MACRO":
                if macro is not None:
                    raise LefError(f"line {line_number}: more than one MACRO")
                macro = {"name": words[1], "size": None, "origin": (0.0, 0.0), "pins": []}
            else:
                if macro is None or block[-1][0] != "MACRO":
                    raise LefError(f"line {line_number}: PIN outside a MACRO")
                pin = {"name": words[1], "direction": "", "use": "", "shapes": []}
                macro["pins"].append(pin)
            block.append((keyword, words[1]))
            continue
        if keyword in ("PORT", "OBS"):
            if len(words) != 1:
                raise LefError(f"line {line_number}: {keyword} takes nothing after it")
            block.append((keyword, None))
            continue

        # statements
        if not line.endswith(";"):
            raise LefError(f"line {line_number}: statement without ';': {line}")
        words = line[:-1].split()
        in_obs = any(kind == "OBS" for kind, _ in block)
        if keyword in IGNORED:
            continue
        if in_obs and keyword in ("LAYER", "RECT", "POLYGON", "VIA", "WIDTH"):
            continue
        if macro is None:
            raise LefError(f"line {line_number}: {keyword} outside a MACRO")
        if keyword == "SIZE":
            if len(words) != 4 or words[2].upper() != "BY":
                raise LefError(f"line {line_number}: SIZE is not 'SIZE w BY h'")
            macro["size"] = tuple(numbers([words[1], words[3]], 2, line_number))
        elif keyword == "ORIGIN":
            macro["origin"] = tuple(numbers(words[1:], 2, line_number))
        elif keyword in ("DIRECTION", "USE") and pin is not None:
            if len(words) != 2:
                raise LefError(f"line {line_number}: {keyword} needs one value")
            pin[keyword.lower()] = words[1].lower()
        elif keyword == "LAYER" and pin is not None and block[-1][0] == "PORT":
            if len(words) != 2:
                raise LefError(f"line {line_number}: LAYER needs one name")
            layer = words[1]
        elif keyword == "RECT" and layer is not None:
            pin["shapes"].append((layer, numbers(words[1:], 4, line_number)))
        else:
            raise LefError(f"line {line_number}: unexpected {line}")

    if block:
        raise LefError(f"{block[-1][0]} {block[-1][1] or ''} is never closed".replace("  ", " "))
    if macro is None:
        raise LefError("no MACRO")
    if macro["size"] is None:
        raise LefError(f"macro {macro['name']} has no SIZE")
    if not macro["pins"]:
        raise LefError(f"macro {macro['name']} has no pins")
    for pin in macro["pins"]:
        if not pin["shapes"]:
            raise LefError(f"pin {pin['name']} has no rectangle")
    return macro


def side(rectangle, width, height):
    """Nearest edge of the macro, with the distance in from it when the rectangle does not reach it."""
    left, bottom, right, top = rectangle
    gaps = {"left": left, "bottom": bottom, "right": width - right, "top": height - top}
    nearest = min(gaps.values())

    # a rail along one edge reaches its ends too; its own edge is the one nearest its middle
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    centre_gap = {"left": middle_x, "bottom": middle_y, "right": width - middle_x, "top": height - middle_y}
    reached = [edge for edge, gap in gaps.items() if gap <= max(nearest, EDGE_UM)]
    edge = min(reached, key=lambda edge: centre_gap[edge])
    if gaps[edge] <= EDGE_UM:
        return edge
    return f"{edge} ({gaps[edge]:.2f} um in)"


def table(macro):
    width, height = macro["size"]
    origin_x, origin_y = macro["origin"]
    header = ["Pin", "Direction", "Use", "Layer", "Rectangle (um)", "Side"]
    rows = []
    for pin in macro["pins"]:
        for layer, (left, bottom, right, top) in pin["shapes"]:
            corner = (left + origin_x, bottom + origin_y, right + origin_x, top + origin_y)
            rows.append([pin["name"], pin["direction"] or "-", pin["use"] or "-", layer,
                         "{:.3f}, {:.3f} to {:.3f}, {:.3f}".format(*corner), side(corner, width, height)])
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def format_row(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    lines = [f"{macro['name']}: {width:.3f} by {height:.3f} um, rectangles from the lower-left corner", "",
             rule, format_row(header), rule]
    lines += [format_row(row) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef")
    arguments = parser.parse_args()
    try:
        try:
            text = open(arguments.lef).read()
        except OSError as error:
            raise LefError(f"cannot read {arguments.lef} ({error.strerror})")
        macro = read_macro(text)
    except LefError as error:
        print(f"lef_pins: {arguments.lef}: {error}", file=sys.stderr)
        return 1
    print(table(macro))
    return 0


if __name__ == "__main__":
    sys.exit(main())
