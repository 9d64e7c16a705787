"""Code errors of the convert bench."""

import argparse
import os
import sys

from .convert import check_conversions
from .waveform import WaveformError, read_wrdata


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--table", default="convert.txt")
    args = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], args.table))
        errors, delays, records = check_conversions(table, vdd, args.conversions)
    except WaveformError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for record in records:
        print("conversion", record)
    print(f"sampling_delay_min_ps = {delays.min() * 1e12:.0f}")
    print(f"sampling_delay_max_ps = {delays.max() * 1e12:.0f}")
    print(f"code_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
