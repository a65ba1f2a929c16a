#!/usr/bin/env python3
"""Enable with no LO: done must stay low, and vtune must be back at 0 V at every restart."""

import argparse
import os
import sys

import numpy as np

from iq_figures import MeasureError, crossings, data_path, first_crossing, print_figures, read_wrdata

COLUMNS = ("vtune", "rst", "cal", "en", "done")


def nolo_figures(time, waves, vdd):
    half = vdd / 2
    enable = first_crossing(time, waves["en"], half, rising=True)
    if enable is None:
        raise MeasureError("en never rose")
    after = time >= enable
    high = np.interp(np.linspace(enable, time[-1], 20001), time, waves["done"]) > half
    # a restart sets cal again after the pre-check has cleared it
    restarts = [edge for edge in crossings(time, waves["cal"], half, rising=True) if edge > enable]
    releases = [edge for edge in crossings(time, waves["rst"], half, rising=False) if edge > enable]
    # vtune a cycle after each restart
    restart_levels = [float(np.interp(edge + 10e-9, time, waves["vtune"])) for edge in restarts if edge + 10e-9 <= time[-1]]
    return {
        "done_high_ns": 1e9 * (time[-1] - enable) * float(np.mean(high)),
        "restarts": len(restarts),
        "releases": len(releases),
        "vtune_restart_mv": 1e3 * max(restart_levels, key=abs) if restart_levels else float("nan"),
        "vtune_max_mv": 1e3 * float(np.max(waves["vtune"][after])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="nolo.dat")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)

    def compute():
        if not arguments.vdd:
            raise MeasureError("the supply must be given (--vdd or SIGNOFF_VDD)")
        time, waves = read_wrdata(data_path(arguments.data), COLUMNS)
        return nolo_figures(time, waves, arguments.vdd)

    return print_figures("nolo_figures", compute)


if __name__ == "__main__":
    sys.exit(main())
