import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from galley_sigma import trim  # noqa: E402
from trim_decks import NOMINAL_CODE, TYPICAL_UGF_MHZ, Decks  # noqa: E402


def main():
    decks = Decks(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"])
    row_supply = float(os.environ["SIGNOFF_VDD"])

    # TRIM AT 27 C AND 1.2 V, FROM ATEST ONLY
    try:
        code, capacitance, log = trim.choose_code(decks.read_gm, decks.read_capacitance)
    except ValueError as error:
        raise SystemExit("trim procedure: %s" % error)
    print("plate_wiring_ff = %.2f" % (decks.plate * 1e15))
    print("replica_capacitance_pf = %.4f" % (capacitance * 1e12))
    for step, (tried, value) in enumerate(log):
        print("search step %d: code %d, estimate %.2f MHz" % (step, tried, value / 1e6))

    # ERROR AT THE ROW'S SUPPLY
    after, vocm = decks.ugf(code, row_supply)
    untrimmed = after if code == NOMINAL_CODE else decks.ugf(NOMINAL_CODE, row_supply)[0]

    print("trim_code = %d" % code)
    print("ugf_untrimmed_mhz = %.2f" % untrimmed)
    print("ugf_trimmed_mhz = %.2f" % after)
    print("ugf_error_untrimmed_pct = %.2f" % trim.error_pct(untrimmed, TYPICAL_UGF_MHZ))
    print("ugf_error_pct = %.2f" % trim.error_pct(after, TYPICAL_UGF_MHZ))
    print("trim_vocm = %.4f" % vocm)


if __name__ == "__main__":
    main()
