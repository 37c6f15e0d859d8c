#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# WIRE AND PLATE ESTIMATE
# ota1 is drawn and takes these from extraction; ota2 is not drawn, so its
# typed-out view carries them.
ESTIMATE = [
    "* PLATES AND WIRES, ESTIMATED",
    "Cccp outp vss 10f",
    "Cccn outn vss 10f",
    "Ccrp crbp vss 5f",
    "Ccrn crbn vss 5f",
    "Cwop outp vss 5f",
    "Cwon outn vss 5f",
    "Cwfp foldp vss 3f",
    "Cwfn foldn vss 3f",
    "",
]

# ROLES BY INSTANCE NAME
KEEP_GM = ("xpair",)
KEEP_VEG = ("xtail", "xsrc", "xsink", "xcas")


# LEVEL-1 FACTORS
# From eq. 5 of "Resizing Methodology for CMOS Analog Circuits" (sections 3.2
# and 3.3), I = mu Cox W VEG^2 / 2L and gm = 2 I / VEG give
# K_I = K_mu K_ox K_W K_EG^2 / K_L. Eq. 11 to 13 as printed in section 4.2
# carry K_I on the other side of eq. 10, so they are not used.
@dataclass(frozen=True)
class Factors:
    k_i: float
    k_eg: float
    k_w: float
    k_l: float

    @property
    def gm(self):
        """gm2/gm1 from gm = 2 I / VEG."""
        return self.k_i / self.k_eg


def current_factor(k_w, k_l, k_eg, k_mu=1.0, k_ox=1.0):
    """K_I that equation 5 gives for the other factors."""
    return k_mu * k_ox * k_w * k_eg ** 2 / k_l


def aspect_factor(k_i, k_eg, k_mu=1.0, k_ox=1.0):
    """K_W/K_L that carries K_I at K_EG, from equation 5."""
    return k_i / (k_mu * k_ox * k_eg ** 2)


def keep_gm(k_i, k_mu=1.0, k_ox=1.0, k_l=1.0):
    """Input pair: gm kept, so K_EG = K_I."""
    k_eg = k_i
    return Factors(k_i, k_eg, k_l * aspect_factor(k_i, k_eg, k_mu, k_ox), k_l)


def keep_veg(k_i, k_mu=1.0, k_ox=1.0, k_l=1.0):
    """Current sources and cascodes: VEG and headroom kept, so K_EG = 1."""
    return Factors(k_i, 1.0, k_l * aspect_factor(k_i, 1.0, k_mu, k_ox), k_l)


def role(instance):
    name = instance.lower()
    if name.startswith(KEEP_GM):
        return "pair"
    if name.startswith(KEEP_VEG):
        return "source"
    return None


def _scale(line, key, factor):
    pattern = re.compile(r"(\b%s=)([0-9.]+)(u)\b" % key, re.IGNORECASE)
    match = pattern.search(line)
    if not match:
        raise ValueError("no %s=..u on scaled device line: %s" % (key, line.strip()))
    value = float(match.group(2)) * factor
    return line[:match.start(2)] + ("%.4g" % value) + line[match.end(2):]


def resize(text, k_i, k_mu=1.0, k_ox=1.0, old="ota1", new="ota2"):
    """Return the resized netlist and a list of (instance, role, factors)."""
    pair = keep_gm(k_i, k_mu, k_ox)
    source = keep_veg(k_i, k_mu, k_ox)
    lines = []
    changes = []
    found_subckt = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == old:
            line = line.replace(" %s " % old, " %s " % new, 1)
            found_subckt = True
        elif words and words[0].lower() == ".ends":
            lines.extend(ESTIMATE)
            line = ".ends %s" % new
        elif words and words[0][0] in "xX":
            kind = role(words[0])
            if kind:
                factors = pair if kind == "pair" else source
                line = _scale(line.split(" $ ")[0].rstrip(), "w", factors.k_w)
                if factors.k_l != 1.0:
                    line = _scale(line, "l", factors.k_l)
                kept = "gm" if kind == "pair" else "VEG"
                line += "  $ %s of %s, %s kept" % ("K_W %.3g K_L %.3g" % (factors.k_w, factors.k_l), old, kept)
                changes.append((words[0], kind, factors))
        lines.append(line)
    if not found_subckt:
        raise ValueError("no .subckt %s in the source netlist" % old)
    kinds = {kind for _, kind, _ in changes}
    if kinds != {"pair", "source"}:
        raise ValueError("the source netlist names no input pair or no current source")
    return "\n".join(lines) + "\n", changes


# GM CHECK IN NGSPICE
def simulated_gm(cell, netlist):
    """gm of one side of the pair in mS, from ngspice at tt and 27 C."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    pairs = [words[0].lower() for words in (line.split() for line in Path(netlist).read_text().splitlines())
             if words and role(words[0]) == "pair"]
    vectors = ["@n.xdut.%s.nsg13_lv_pmos[gm]" % name for name in pairs]
    deck = "\n".join([
        (ROOT / "design/gm_bench.sp").read_text().replace(" DUT\n", " %s\n" % cell),
        ".lib %s/models/cornerMOSlv.lib mos_tt" % kit,
        ".lib %s/models/cornerCAP.lib cap_typ" % kit,
        ".temp 27",
        ".param vdd=1.2",
        ".include %s" % (ROOT / "blocks/bias.spice"),
        ".include %s" % Path(netlist).resolve(),
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        "tran 50p 1u",
        "let gm_total = " + " + ".join("%s[length(%s)-1]" % (v, v) for v in vectors),
        "let gm_ms = gm_total / 2 * 1000",
        'echo "gm_ms = $&gm_ms"',
        ".endc",
        ".end",
    ])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "gm.sp").write_text(deck)
        init = ["set num_threads=1"] + ["osdi %s/osdi/%s" % (kit, name) for name in
                                        ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")
        env = dict(os.environ, SPICE_USERINIT_DIR=folder)
        run = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=folder, env=env, capture_output=True, text=True)
    found = re.findall(r"^gm_ms = ([-+0-9.eE]+)", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise RuntimeError("ngspice gm run of %s failed:\n%s%s" % (cell, run.stdout[-3000:], run.stderr[-3000:]))
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out ota2 from ota1 by Level-1 scaling factors.")
    parser.add_argument("--source", default=str(ROOT / "blocks/ota1.spice"))
    parser.add_argument("--output", default=str(ROOT / "blocks/ota2.spice"))
    parser.add_argument("--k-i", type=float, default=0.5)
    parser.add_argument("--k-mu", type=float, default=1.0)
    parser.add_argument("--k-ox", type=float, default=1.0)
    parser.add_argument("--no-sim", action="store_true", help="write the netlist only")
    args = parser.parse_args(argv)

    source = Path(args.source)
    text, changes = resize(source.read_text(), args.k_i, args.k_mu, args.k_ox)
    relative = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
    header = "* Generated by design/resize.py from %s (K_I = %g); do not edit.\n" % (relative, args.k_i)
    Path(args.output).write_text(header + text)

    for name, kind, factors in changes:
        print("%-10s %-6s K_EG %.3f  K_W %.3f  K_L %.3f" % (name, kind, factors.k_eg, factors.k_w, factors.k_l))
    if args.no_sim:
        return 0

    gm1 = simulated_gm("ota1", source)
    gm2 = simulated_gm("ota2", Path(args.output))
    predicted = gm1 * keep_gm(args.k_i, args.k_mu, args.k_ox).gm
    error = 100 * (gm2 - predicted) / predicted
    print("gm ota1 simulated  %.3f mS" % gm1)
    print("gm ota2 predicted  %.3f mS" % predicted)
    print("gm ota2 simulated  %.3f mS" % gm2)
    print("gm error           %+.1f %%" % error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
