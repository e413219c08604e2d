import argparse
import math
import sys

import numpy

CYCLES = 65536
# Bin 73 is an odd prime, so the coherent tone takes a different phase in every one of the
# 65536 cycles. Its second and third harmonics (bins 146 and 219) lie below fs/256 (bin 256)
# and the fourth above it. At fs/898 it is well below the fs/240 limit of the loop at 0.9 FS.
TONE_BIN = 73
BAND_DIVIDER = 256  # the band ends at fs/256, an oversampling ratio of 128
LOBE = 4  # main-lobe half-width of the window, in bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(Exception):
    pass


# READING

def read_bits(path, count=None):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"cannot read {path}: not a text file") from None

    bits = []
    for number, line in enumerate(lines, 1):
        field = line.strip()
        if field not in ("0", "1"):
            try:
                float(field)
            except ValueError:
                raise SpectrumError(f"{path} line {number}: not a bit ({line!r})") from None
            raise SpectrumError(f"{path} line {number}: bit is {field}, expected 0 or 1")
        bits.append(int(field))

    if not bits:
        raise SpectrumError(f"{path} is empty")
    if count is not None and len(bits) != count:
        raise SpectrumError(f"{path} holds {len(bits)} bits, expected {count}")
    return numpy.array(bits)


# FIGURE

def blackman_harris(length):
    phase = 2 * math.pi * numpy.arange(length) / length
    return sum((-1) ** term * weight * numpy.cos(term * phase)
               for term, weight in enumerate(BLACKMAN_HARRIS))


def measure(samples, tone_bin, last_bin):
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or not numpy.all(numpy.isfinite(samples)):
        raise SpectrumError("the samples must be one row of finite numbers")
    length = len(samples)
    if not 2 * LOBE < tone_bin <= last_bin <= length // 2 - LOBE:
        raise SpectrumError(
            f"tone bin {tone_bin} and last bin {last_bin} do not fit {length} samples, "
            f"{2 * LOBE} < tone bin <= last bin <= {length // 2 - LOBE} is needed")

    power = numpy.abs(numpy.fft.rfft(samples * blackman_harris(length))) ** 2
    tone = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()

    # Tone and spur are both taken as main-lobe powers, summed over LOBE bins either side of
    # the peak, because a coherent tone spreads over 7 bins of this window and a tone between
    # bins over 9. The spur's peak is the largest bin in the band outside the DC and tone
    # lobes, and bins of those lobes or above last_bin are left out of its sum. A spur within
    # LOBE bins of the tone's lobe, the DC lobe or the band edge therefore reads low.
    allowed = numpy.zeros(len(power), dtype=bool)
    allowed[LOBE + 1:last_bin + 1] = True
    allowed[tone_bin - LOBE:tone_bin + LOBE + 1] = False
    peak = int(numpy.argmax(numpy.where(allowed, power, -1.0)))
    lobe = slice(peak - LOBE, peak + LOBE + 1)
    spur = power[lobe][allowed[lobe]].sum()

    if tone <= 0 or spur <= 0:
        raise SpectrumError(f"zero power in the tone ({tone:g}) or the spur ({spur:g})")
    if spur >= tone:
        raise SpectrumError(f"void run, the spur at bin {peak} is not below the tone at bin "
                            f"{tone_bin} ({10 * math.log10(spur / tone):+.1f} dB)")
    return {"sfdr_db": 10 * math.log10(tone / spur), "spur_bin": peak}


def sfdr_db(samples, tone_bin, last_bin):
    return measure(samples, tone_bin, last_bin)["sfdr_db"]


# COMMAND

class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise SpectrumError(message)


def main(argv=None):
    parser = ArgumentParser(
        prog="sfdr",
        description="Spurious-free dynamic range of a modulator bit record.")
    parser.add_argument("bits", help="one bit (0 or 1) a line, as the model bench writes")
    parser.add_argument("--count", type=int, default=CYCLES, metavar="N",
                        help=f"bits expected in the record (default {CYCLES})")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN, metavar="K",
                        help=f"FFT bin of the tone (default {TONE_BIN})")

    try:
        arguments = parser.parse_args(argv)
        if arguments.count < 1:
            raise SpectrumError(f"count must be positive, got {arguments.count}")
        bits = read_bits(arguments.bits, arguments.count)
        figures = measure(2.0 * bits - 1.0, arguments.tone_bin,
                          arguments.count // BAND_DIVIDER)
    except SpectrumError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 2

    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"spur_bin = {figures['spur_bin']}")
    return 0
