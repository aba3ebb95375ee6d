"""Synthetic converter waveforms with known answers."""

BITS = [f"data{bit}" for bit in range(7, -1, -1)]
PLATES = [f"xadc.xfront.b{bit}" for bit in "76543210t"]


def conversion_table(codes, vdd=1.8, period=1e-6, first_done=5e-6, step=10e-9, top=None):
    """A wrdata-like table in which done pulses for one clock at first_done
    and every ten clocks after, and data shows codes[k] from the k-th done on."""
    length = first_done + 10 * period * len(codes) + 2 * period
    count = int(round(length / step)) + 1
    time = [index * step for index in range(count)]
    table = {"time": time, "done": []}
    for name in BITS:
        table[name] = []
    for t in time:
        conversion = int((t - first_done) // (10 * period)) if t >= first_done else -1
        in_pulse = conversion >= 0 and (t - first_done - conversion * 10 * period) < period
        table["done"].append(vdd if in_pulse and conversion < len(codes) else 0.0)
        code = codes[min(conversion, len(codes) - 1)] if conversion >= 0 else 0
        for position, name in enumerate(BITS):
            table[name].append(vdd if (code >> (7 - position)) & 1 else 0.0)
    table["vdd"] = [vdd] * count
    table["top"] = top if top is not None else [vdd / 2] * count
    table["hold"] = [vdd / 2] * count
    for plate in PLATES:
        table[plate] = [0.0] * count
    return table


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
