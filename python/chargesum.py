import argparse
import math
import sys

import records

COLUMNS = ("cycle", "vinp", "vinn", "vrefp", "vrefn", "bit",
           "vsump", "vsumn", "voutp", "voutn", "cs", "ci")
FULL_SCALE_VOLTS = 1.2
RANGE_FRACTION = 0.9
MINIMUM_TRANSFERS = 3
DEFAULT_SKIP = 2


class ChargeSumError(Exception):
    pass


# READING

def read_record(path):
    return records.read_table(path, COLUMNS, ChargeSumError)


# FIT

def fit(record, skip=DEFAULT_SKIP):
    """Gain, offset and signed residual (C) of every fitted transfer, from transfer skip on."""
    rows = len(record["cycle"])
    if skip < 0:
        raise ChargeSumError(f"skip must not be negative, got {skip}")
    count = rows - 1 - skip
    if count < MINIMUM_TRANSFERS:
        raise ChargeSumError(
            f"{max(rows - 1, 0)} transfers in the record leave {max(count, 0)} after skipping "
            f"{skip}, at least {MINIMUM_TRANSFERS} are needed")

    # capacitances
    for name in ("cs", "ci"):
        values = record[name]
        if min(values) <= 0:
            raise ChargeSumError(f"{name} must be positive, found {min(values):g} F")
        if not all(math.isclose(value, values[0], rel_tol=1e-9) for value in values):
            raise ChargeSumError(
                f"{name} is not constant, it ranges from {min(values):g} to {max(values):g} F")
    cs = record["cs"][0]
    ci = record["ci"][0]
    full_scale = cs * FULL_SCALE_VOLTS

    # measured and ideal charges
    across_p = [out - summing for out, summing in zip(record["voutp"], record["vsump"])]
    across_n = [out - summing for out, summing in zip(record["voutn"], record["vsumn"])]
    measured = []
    ideal = []
    for k in range(skip, rows - 1):
        charge_p = ci * (across_p[k + 1] - across_p[k])
        charge_n = ci * (across_n[k + 1] - across_n[k])
        measured.append(charge_p - charge_n)
        sign = 1.0 if record["bit"][k] > 0.5 else -1.0
        input_volts = record["vinp"][k] - record["vinn"][k]
        reference_volts = record["vrefp"][k] - record["vrefn"][k]
        ideal.append(cs * (input_volts - sign * reference_volts))

    # range checks
    if max(ideal) == min(ideal):
        raise ChargeSumError(
            f"the ideal charge is {ideal[0]:g} C in every fitted transfer, the fit is singular")
    reached_high = max(ideal) / full_scale
    reached_low = min(ideal) / full_scale
    if reached_high < RANGE_FRACTION or reached_low > -RANGE_FRACTION:
        raise ChargeSumError(
            f"void run, the ideal charge reaches {reached_high:+.3f} and {reached_low:+.3f} "
            f"of full scale, at least {RANGE_FRACTION} is needed in each sign")

    # least-squares fit
    mean_ideal = sum(ideal) / count
    mean_measured = sum(measured) / count
    spread = sum((x - mean_ideal) ** 2 for x in ideal)
    covariance = sum((x - mean_ideal) * (y - mean_measured) for x, y in zip(ideal, measured))
    gain = covariance / spread
    offset = mean_measured - gain * mean_ideal

    residuals = [y - (gain * x + offset) for x, y in zip(ideal, measured)]
    return {"gain": gain, "offset": offset, "residuals": residuals, "first": skip,
            "full_scale": full_scale, "ci": ci}


# FIGURES

def compute_figures(record, skip=DEFAULT_SKIP):
    result = fit(record, skip)
    residuals = [abs(value) for value in result["residuals"]]
    worst = max(range(len(residuals)), key=residuals.__getitem__)
    return {
        "charge_error_pct": 100 * residuals[worst] / result["full_scale"],
        "gain_error_pct": 100 * abs(result["gain"] - 1),
        "offset_mv": 1000 * result["offset"] / result["ci"],
        "worst_transfer": skip + worst,
        "transfers": len(residuals),
    }


# COMMAND

class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise ChargeSumError(message)


def main(argv=None):
    parser = ArgumentParser(
        prog="chargesum",
        description="Transfer error of ankercharge by charge conservation.")
    parser.add_argument("record", help="record written by the bench with wrdata")
    parser.add_argument("--skip", type=int, default=DEFAULT_SKIP, metavar="N",
                        help=f"leading transfers left out of the fit (default {DEFAULT_SKIP})")

    try:
        arguments = parser.parse_args(argv)
        figures = compute_figures(read_record(arguments.record), arguments.skip)
    except ChargeSumError as error:
        print(f"chargesum: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0
