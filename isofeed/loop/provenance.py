"""The loop's provenance check: a scored netlist comes from extraction and holds the point's devices."""

from pathlib import Path

from isofeed.timing import ngspice

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOLERANCE = 0.01


class ProvenanceError(ValueError):
    pass


def micrometres(text, what):
    return round(quantity(text, what) * 1e6, 9)


def farads(text, what):
    return quantity(text, what)


def quantity(text, what):
    try:
        return ngspice.value(text)
    except ValueError as error:
        raise ProvenanceError(f"{what}: {error}") from None


def subcircuits(text):
    """Each .subckt of a netlist as its ports and its element lines."""
    found, current = {}, None
    for line in ngspice.logical_lines(text):
        tokens = ngspice.PARAMETER_EQUALS.sub("=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ProvenanceError(f"subcircuit {current} is not closed before {tokens[1]}")
            current = tokens[1]
            if current in found:
                raise ProvenanceError(f"subcircuit {current} is defined twice")
            found[current] = {"ports": [t for t in tokens[2:] if "=" not in t], "lines": []}
        elif head == ".ends":
            if current is None:
                raise ProvenanceError("an .ends without its .subckt")
            current = None
        elif current is not None:
            found[current]["lines"].append(tokens)
    if current is not None:
        raise ProvenanceError(f"subcircuit {current} is not closed")
    return found


def devices(text, top):
    """The transistors under subcircuit top, flattened, as (model, width um, length um), one for each m."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise ProvenanceError(f"the netlist holds no subcircuit {top}")

    def walk(name, depth):
        if depth > 8:
            raise ProvenanceError(f"subcircuit {name} nests too deep")
        found = []
        for tokens in circuits[name]["lines"]:
            if not tokens[0].upper().startswith("X"):
                continue
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            model = words[-1] if words else ""
            if model in circuits:
                found += walk(model, depth + 1)
            elif model in MODELS:
                where = f"{tokens[0]} of {name}"
                if "w" not in params or "l" not in params:
                    raise ProvenanceError(f"{where} has no w or l")
                try:
                    count = int(params.get("m", "1"))
                except ValueError:
                    raise ProvenanceError(f"m of {where} is {params['m']!r}, not a whole number") from None
                size = (model, micrometres(params["w"], f"w of {where}"), micrometres(params["l"], f"l of {where}"))
                found += [size] * count
            else:
                raise ProvenanceError(f"{tokens[0]} of {name} is an instance of {model}, which is neither a "
                                      "subcircuit of the netlist nor a transistor of the kit")
        return found

    return walk(top, 0)


def capacitance(text, top):
    """Number and total of the capacitors of a flat subcircuit."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise ProvenanceError(f"the netlist holds no subcircuit {top}")
    values = [farads(tokens[3], f"{tokens[0]} of {top}") for tokens in circuits[top]["lines"]
              if tokens[0].upper().startswith("C") and len(tokens) >= 4]
    return len(values), sum(values)


def check(netlist, schematic, top):
    """Fails unless the netlist holds parasitic capacitors and the same transistors as the point's
    schematic, widths and lengths within 1%, count for count."""
    netlist, schematic = Path(netlist), Path(schematic)
    for path in (netlist, schematic):
        if not path.is_file():
            raise ProvenanceError(f"no file {path}")
    text = netlist.read_text()
    count, total = capacitance(text, top)
    if count == 0 or total <= 0:
        raise ProvenanceError(f"{netlist} holds no parasitic capacitors, so it does not come from extraction")
    found = devices(text, top)
    expected = devices(schematic.read_text(), top)
    for model in MODELS:
        have = sorted(size[1:] for size in found if size[0] == model)
        want = sorted(size[1:] for size in expected if size[0] == model)
        if len(have) != len(want):
            raise ProvenanceError(f"{netlist} holds {len(have)} {model}, and the point's schematic {len(want)}")
        for (w, l), (w0, l0) in zip(have, want):
            if abs(w - w0) > TOLERANCE * w0 or abs(l - l0) > TOLERANCE * l0:
                raise ProvenanceError(f"{netlist} holds a {model} of {w:g} by {l:g} um where the point's sizes "
                                      f"give {w0:g} by {l0:g} um")
    return {"capacitors": count, "capacitance_f": total, "transistors": len(found)}
