import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

from gigcap import corners, model, ngspice
from gigcap.benches import transfer

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = transfer.ROOT


def draw(static, codes, found, corner, path):
    power = model.one_sided_power(codes)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / power[model.CYCLES])
    bins = np.arange(len(power)) * model.SAMPLE_RATE / model.RECORD

    figure, (dnl, inl, fft) = plt.subplots(3, 1, figsize=(7, 8))
    dnl.plot(np.arange(1, model.CODES - 1), static.dnl, lw=0.6)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title(f"cdac extracted, {corner.name}: DNL {found['dnl_min_lsb']:.3f} to {found['dnl_max_lsb']:.3f} LSB")
    inl.plot(np.arange(1, model.CODES), static.inl, lw=0.6)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_title(f"INL {found['inl_min_lsb']:.3f} to {found['inl_max_lsb']:.3f} LSB, endpoint line")
    fft.plot(bins[1:], dbfs[1:], lw=0.6)
    fft.set_xlabel("frequency (Hz)")
    fft.set_ylabel("dBFS")
    fft.set_ylim(-140, 5)
    fft.set_title(f"1024-point FFT, {model.CYCLES} cycles at {model.SAMPLE_RATE:g} S/s: SNDR {found['sndr_db']:.2f} dB, "
                  f"SFDR {found['sfdr_db']:.1f} dB")
    for axes in (dnl, inl, fft):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL, INL and FFT of the transfer bench at one corner")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "cdac.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default=str(ROOT / "build" / "transfer"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures" / "transfer_tt.png"))
    args = parser.parse_args(argv)
    try:
        corner = corners.named(args.corner)
        found, _, _, static, codes = transfer.run(args.netlist, corner, Path(args.work))
    except (transfer.TransferError, model.ModelError, ngspice.SimulationError, corners.CornerError, OSError) as error:
        print(f"transfer figure: {error}", file=sys.stderr)
        return 1
    draw(static, codes, found, corner, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
