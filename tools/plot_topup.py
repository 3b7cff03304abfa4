#!/usr/bin/env python3
"""Plots one top-up from the data file of a topup bench run (doc/topup_tt.png)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvester_bench as bench  # noqa: E402
import measure  # noqa: E402


def main():
    data, out, title = sys.argv[1], sys.argv[2], sys.argv[3]
    table = measure.load_table(data, list(bench.VECTORS))
    t = table["time"]
    vdd = measure.value_at(t, table["vbat"], t[-1])
    t0 = measure.crossing(t, table["wake"], vdd / 2, "rise")
    keep = (t > t0 - 20e-9) & (t < t0 + 600e-9)
    ns = (t[keep] - t0) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(ns, table["vc"][keep], label="VC")
    top.plot(ns, table["sw"][keep], label="SW", linewidth=0.8)
    top.plot(ns, table["tap"][keep], label="tap", linestyle="--")
    top.plot(ns, table["strobe"][keep], label="STROBE", linewidth=0.8)
    top.axhline(vdd, color="grey", linewidth=0.5)
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=7, ncol=4)
    top.set_title(title, fontsize=9)
    bottom.plot(ns, 1e3 * table["i_lx"][keep], color="tab:red")
    bottom.set_ylabel("iL (mA)")
    bottom.set_xlabel("time after WAKE (ns)")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
