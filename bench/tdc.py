#!/usr/bin/env python3
# ==============================================================================
# tdc.py   TDC step, offset, codes and sign at one corner
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import tdc_char  # noqa: E402


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"tdc bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        result = tdc_char.run_bench(header, [netlist], folder, tdc_char.full_schedule())
    except (tdc_char.TdcError, spice.SpiceError, measure.MeasureError, OSError) as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        return 1

    print(f"lsb_ps = {result.lsb * 1e12:.2f}")
    print(f"range_ps = {tdc_char.BITS * result.lsb * 1e12:.1f}")
    print(f"offset_ps = {result.offset * 1e12:.2f}")
    # No DNL figure: the thresholds here come from the tap crossings and one
    # shared sampler aperture, which hides sampler differences under a quarter
    # step. A 2 to 3 ps delay sweep outside CI gave up to 0.2 LSB.
    print(f"sign_errors = {result.sign_errors}")
    print(f"sign_cases = {result.sign_cases}")
    print(f"code_errors = {result.code_errors}")
    print(f"power_uw = {result.power * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        spice.print_cpu()
