import sys
from pathlib import Path

# First failing code, chosen code, dv there in mV and least word line to SAE in ps, a sample
GOOD = {
    "tt": [(6, 10, 635.2, 416.1), (3, 7, 598.0, 411.4), (9, 13, 702.7, 419.0)],
    "ss": [(5, 9, 741.3, 683.5), (2, 6, 510.4, 678.2), (4, 8, 620.0, 690.8)],
}
NO_FAIL = (-1, 3, 88.5, 684.0)
CLAMPED = (13, 15, 812.0, 317.6)
NOMINAL = (6, 10, 635.0, 416.0)


def post_lines(first_fail, chosen, dv, cut):
    """What tools/trim.py prints for one sample, in its order and format, around the record's figures."""
    figures = [("t_pre_ns", 0.81), ("t_replica_ps", 652.3)]
    figures += [(f"dv_code{code}_mv", dv if code == chosen else 40.0 * code) for code in range(16)]
    figures += [(f"pass_code{code}", int(code > first_fail)) for code in range(16)]
    figures += [("first_fail_code", first_fail), ("chosen_code", chosen), ("dv_chosen_mv", dv),
                ("t_wl_sae_min_ps", cut), ("wl_pulses", 19), ("kick_max_mv", 612.0)]
    return [f"{name} = {value:.6g}" for name, value in figures]


def write_corner(folder, corner, samples):
    """post.log of each sample where signoff sim --samples puts it, and of the nominal run."""
    trim = Path(folder) / "spec" / "trim"
    runs = [(f"{corner}_sample_{number}", sample) for number, sample in enumerate(samples, 1)]
    runs.append((corner, NOMINAL))
    for name, sample in runs:
        (trim / name).mkdir(parents=True, exist_ok=True)
        (trim / name / "post.log").write_text("\n".join(post_lines(*sample)) + "\n")


def write_cases(folder):
    """One folder a case under folder; returns folder."""
    folder = Path(folder)
    for corner, samples in GOOD.items():
        write_corner(folder / "good", corner, samples)
        write_corner(folder / "no_fail", corner, samples + [NO_FAIL] * (corner == "ss"))
        write_corner(folder / "clamped", corner, samples + [CLAMPED] * (corner == "tt"))
        write_corner(folder / "missing_figure", corner, samples)
        write_corner(folder / "garbled", corner, samples)
        write_corner(folder / "void_run", corner, samples)
    write_corner(folder / "empty_corner", "tt", GOOD["tt"])
    write_corner(folder / "empty_corner", "ss", [])
    write_corner(folder / "many", "tt", GOOD["tt"] * 4)

    missing = folder / "missing_figure" / "spec" / "trim" / "ss_sample_2" / "post.log"
    missing.write_text("".join(f"{line}\n" for line in missing.read_text().splitlines()
                               if not line.startswith("dv_chosen_mv")))
    (folder / "void_run" / "spec" / "trim" / "tt_sample_2" / "post.log").unlink()
    garbled = folder / "garbled" / "spec" / "trim" / "tt_sample_3" / "post.log"
    garbled.write_text(garbled.read_text().replace("chosen_code = 13", "chosen_code = nan"))
    return folder


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
