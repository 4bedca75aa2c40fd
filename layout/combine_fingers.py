import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = {"as": ("p", 1e-12), "ad": ("p", 1e-12), "ps": ("u", 1e-6), "pd": ("u", 1e-6)}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def device(words):
    """Model, terminals and parameters of a kit MOS instance, or None for any other line."""
    models = [i for i, word in enumerate(words) if word.startswith("sg13_lv_")]
    if not words or words[0][0] not in "Xx" or not models:
        return None
    position = models[0]
    drain, gate, source, body = words[1:position]
    parameters = dict(word.split("=", 1) for word in words[position + 1:])

    # Drain and source are interchangeable, so they are put in one order with their junctions.
    if source < drain:
        drain, source = source, drain
        parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
        parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
    return words[position], (drain, gate, source, body), parameters


def combine(text):
    """Magic's netlist with each set of parallel fingers of one size as one instance with a multiplier."""
    lines = text.replace("\n+", " ").splitlines()
    groups = {}
    order = []
    for line in lines:
        found = device(line.split())
        if found is None:
            order.append(line)
            continue
        model, terminals, parameters = found
        key = (model, terminals, parameters["w"], parameters["l"],
               tuple(sorted((k, v) for k, v in parameters.items() if k not in {*JUNCTION, "w", "l", "m"})))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(parameters)

    written = []
    for index, item in enumerate(order):
        if isinstance(item, str):
            written.append(item)
            if index == 0:
                written.append("* parallel fingers combined by layout/combine_fingers.py")
            continue
        model, terminals, width, length, others = item
        members = groups[item]
        count = sum(int(member.get("m", "1")) for member in members)

        # One finger's junctions are the mean of the fingers', so that the multiplier gives their sum.
        junctions = []
        for name, (unit, scale) in JUNCTION.items():
            mean = sum(number(member[name]) * int(member.get("m", "1")) for member in members) / count
            junctions.append(f"{name}={mean / scale:.6g}{unit}")
        extra = [f"{k}={v}" for k, v in others]
        written.append(" ".join([f"Xf{index}", *terminals, model, f"w={width}", f"l={length}", f"m={count}",
                                 *junctions, *extra]))
    return "\n".join(written) + "\n"


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(combine(source.read_text()))


if __name__ == "__main__":
    main()
