import sys
from pathlib import Path

import numpy as np

import raw_writer

VDD = 1.8
PERIOD = 2e-9
NAMES = ["v(vdd)", "v(sap)", "v(san)", "v(sae)", "v(calrd)", "v(q)"]


def ramp(flips, spans, step=1e-3, inverted=False):
    """Waveforms of one SAE pulse a cycle, each deciding 1 when SAP - SAN is above the flip."""
    rows, cycle = [], 0
    for calibrating, (flip, (low, high)) in enumerate(zip(flips, spans)):
        for differential in np.arange(low, high + step / 2, step):
            start = 10e-9 + cycle * PERIOD
            decision = (differential > flip) != inverted
            sap, san = VDD - max(0.0, -differential), VDD - max(0.0, differential)
            previous = rows[-1][6] if rows else 0.0
            level = VDD if decision else 0.0
            for offset, sae, q in ((0, 0, previous), (0.1e-9, VDD, previous), (0.25e-9, VDD, previous),
                                   (0.35e-9, VDD, level), (1.0e-9, VDD, level), (1.1e-9, 0, level)):
                rows.append([start + offset, VDD, sap, san, sae, VDD * calibrating, q])
            cycle += 1
    return np.array(rows)


def raw_bytes(rows, title="synthetic sa_offset ramp"):
    return raw_writer.raw_bytes(rows, NAMES, title)


def write_cases(folder):
    """Every case as CASE.raw in folder; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spans = [(-0.04, 0.04), (0.02, 0.12)]
    positive = raw_bytes(ramp([0.0073, 0.0673], spans))
    (folder / "positive.raw").write_bytes(positive)
    (folder / "negative.raw").write_bytes(raw_bytes(ramp([-0.0126, 0.0326], [(-0.04, 0.04), (-0.01, 0.09)])))
    (folder / "noflip.raw").write_bytes(raw_bytes(ramp([0.0073, 0.15], spans)))
    (folder / "inverted.raw").write_bytes(raw_bytes(ramp([0.0073, 0.0673], spans, inverted=True)))
    (folder / "truncated.raw").write_bytes(positive[: len(positive) * 2 // 3])
    garbled = positive.replace(b"\t3\tv(san)\tvoltage", b"\t3 v(san)#?!\x7f", 1)
    (folder / "garbled.raw").write_bytes(garbled)
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
