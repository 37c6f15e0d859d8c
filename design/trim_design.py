#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from galley_sigma import trim  # noqa: E402
import trim_decks as bench  # noqa: E402

CELLS = ["ota1", "bias", "clkgen", "trim_replica"]
MIM_CORNERS = ["cap_typ", "cap_wcs", "cap_bcs"]
CODES = [2, 4, 8, 11]
EXTRACTED = ROOT / "build/layout/int1_core_extracted.spice"


def header(cap):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        ".lib %s/cornerMOSlv.lib mos_tt" % models,
        ".lib %s/cornerRES.lib res_typ" % models,
        ".lib %s/cornerCAP.lib %s" % (models, cap),
        ".option seed=1",
        ".temp 27",
        ".param vdd=%g" % bench.TRIM_SUPPLY,
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the trim constants at tt over the MIM corners and the codes.")
    parser.add_argument("--folder", type=Path, help="keep the decks and logs here")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        folder = (args.folder or Path(scratch)).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + ["osdi %s" % path for path in sorted(kit.glob("*.osdi"))]) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "blocks" / (cell + ".spice")).read_text() for cell in CELLS))

        # READINGS AND OTA1 AT EACH MIM CORNER, CODE 6
        corners = []
        for cap in MIM_CORNERS:
            where = folder / cap
            where.mkdir(exist_ok=True)
            decks = bench.Decks(where, header(cap), netlist, EXTRACTED)
            gm = trim.replica_gm(*decks.read_gm(bench.NOMINAL_CODE))
            capacitance = trim.replica_capacitance(*decks.read_capacitance())
            ugf_hz = decks.ugf(bench.NOMINAL_CODE, bench.TRIM_SUPPLY)[0] * 1e6
            corners.append((cap, gm, capacitance, ugf_hz))
            print("%-8s code %2d  gm %.5f mS  C %.4f pF  ota1 %.2f MHz" % (cap, bench.NOMINAL_CODE, gm * 1e3, capacitance * 1e12, ugf_hz / 1e6))

        # READINGS AND OTA1 OVER THE CODES, TYPICAL MIM
        decks = bench.Decks(folder / MIM_CORNERS[0], header(MIM_CORNERS[0]), netlist, EXTRACTED)
        codes = []
        for code in CODES:
            gm = trim.replica_gm(*decks.read_gm(code))
            ugf_hz = decks.ugf(code, bench.TRIM_SUPPLY)[0] * 1e6
            codes.append((code, gm, ugf_hz))
            print("%-8s code %2d  gm %.5f mS  ota1 %.2f MHz" % (MIM_CORNERS[0], code, gm * 1e3, ugf_hz / 1e6))

    # FIT
    # At code 6 gm is the same at every MIM corner, so 1/f is linear in C. Over
    # the codes C is fixed, so ln f is linear in ln gm.
    gm_reference = corners[0][1]
    capacitance = np.array([point[2] for point in corners])
    load = np.array([gm_reference / (2 * math.pi * point[3]) for point in corners])
    scale, c_fixed = np.polyfit(capacitance, load, 1)
    codes.append((bench.NOMINAL_CODE, gm_reference, corners[0][3]))
    exponent = np.polyfit(np.log([point[1] for point in codes]), np.log([point[2] for point in codes]), 1)[0]
    design = trim.Design(float(c_fixed), float(scale), gm_reference, float(exponent), 0.0)
    typical = trim.estimate_hz(gm_reference, corners[0][2], design)
    for cap, gm, c, ugf_hz in corners:
        print("%-8s estimate %.2f MHz against %.2f MHz" % (cap, trim.estimate_hz(gm, c, design) / 1e6, ugf_hz / 1e6))
    for code, gm, ugf_hz in codes:
        print("code %2d  estimate %.2f MHz against %.2f MHz" % (code, trim.estimate_hz(gm, corners[0][2], design) / 1e6, ugf_hz / 1e6))
    print("c_fixed = %.4e" % c_fixed)
    print("scale = %.4f" % scale)
    print("gm_reference = %.5e" % gm_reference)
    print("exponent = %.3f" % exponent)
    print("typical_hz = %.4e" % typical)
    print("mim_share = %.3f" % (scale * capacitance[0] / (c_fixed + scale * capacitance[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
