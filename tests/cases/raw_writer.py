"""Binary ngspice raw files from a table whose first column is time or the swept source."""

import numpy as np


def raw_bytes(rows, names, title, plotname="Transient Analysis"):
    # A transient plot leads with time; a DC sweep leads with its swept source, among names.
    variables = [("time", "time")] if plotname.startswith("Transient") else []
    variables += [(name, "voltage") for name in names]
    header = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(variables)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode("ascii") + np.asarray(rows).astype("<f8").tobytes()
