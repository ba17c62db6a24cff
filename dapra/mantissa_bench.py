# ==============================================================================
# mantissa_bench.py  Mantissa DNL on the corner's CDAC and comparator
# ==============================================================================
"""The command bench `mantissa`: the model's SAR on the CDAC that the netlist
holds and on sar_comp's own block runs at the corner, behind an exact flash and
gain stage. Run from the project's root under signoff:

    python3 -m dapra.mantissa_bench

It exits non-zero when a simulation fails or a figure cannot be formed.
"""

import math
import sys
from dataclasses import replace

from dapra import extract, model
from dapra.measure import MeasurementError
from dapra.model_bench import say, worst_dnl


def parameters(array: extract.CdacArray, unit_sigma: float, comparator: extract.SarComparator) -> model.Parameters:
    """The ideal converter with the corner's CDAC and comparator in place.

    The flash and the gain stage stay exact and without mismatch, but model.draw
    still takes their numbers from each seed, so the CDAC of a draw is the one
    that the model bench draws. A random offset of the comparator moves every
    code alike and leaves the DNL as it is, so none is drawn."""
    return replace(
        model.Parameters.ideal(),
        cdac_units_p=array.units_p,
        cdac_units_n=array.units_n,
        cdac_parasitic=array.parasitic,
        cdac_unit_sigma=unit_sigma / math.sqrt(array.unit_area),
        sar_offset=comparator.offset,
        sar_noise=comparator.noise,
    )


def main() -> int:
    corner = extract.Corner.from_environment()

    # block runs
    array = extract.cdac_capacitors(corner)
    unit_sigma = extract.matching_coefficient()
    comparator = extract.sar_comparator(corner)

    say("sar_offset_mv", 1e3 * comparator.offset)
    say("noise_sar_uv", 1e6 * comparator.noise)

    # The DNL is static: worst_dnl turns the noise off, as for model.dnl_lsb.
    dnl = worst_dnl(parameters(array, unit_sigma, comparator))
    say("dnl_exponent", dnl.exponent)
    say("dnl_mantissa", dnl.mantissa)
    say("dnl_lsb", abs(dnl.worst))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"mantissa: {error}", file=sys.stderr)
        sys.exit(1)
