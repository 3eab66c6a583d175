import math
import re

from circuit import BenchError, emit, folder, main, pick, simulate, sweep_codes
import measure  # noqa: E402

BLOCKS = {"xbias": "bias", "xin": "input", "xlad": "ladder", "xtp": "testpath"}


def bench():
    code = pick(sweep_codes("noise_pick", lo=1e3, hi=1e5, per_decade=50))
    body = """
.control
set num_threads=1
noise v(outp,outn) vin1 lin 141 1k 8k 1
wrdata noise_in.txt noise1.inoise_spectrum
setplot noise2
print all
.endc"""
    log = simulate("noise", "noise: .noise at the picked code, 1 to 8 kHz", body, code, klu=False)
    f, (dens,) = measure.read_wrdata(folder() / "noise_in.txt")
    emit("in_uvrms", measure.integrated_noise_uvrms(f, dens))

    # each block's share: ngspice prints every device's input-referred
    # integral and then each of its sources under the device's name plus a
    # suffix; the devices add in squares to the total, so only they count
    share = {}
    found = dict(re.findall(r"^inoise_total(\S*) = (\S+)", log, re.M))
    total = float(found.pop("")) if "" in found else None
    for name, value in found.items():
        cuts = [i for i, ch in enumerate(name) if ch == "_"]
        if any(name[:i] in found for i in cuts):
            continue
        v = float(value)
        m = re.search(r"xdut\.(?:xch\.)?(x\w+)", name)
        block = BLOCKS.get(m.group(1), m.group(1)) if m else "source"
        share[block] = share.get(block, 0.0) + v * v
    if not total:
        raise BenchError("noise: ngspice printed no inoise_total")
    for block, p in sorted(share.items()):
        emit(f"in_{block}_uv", 1e6 * math.sqrt(p))
    covered = math.sqrt(sum(share.values()))
    if abs(covered / total - 1) > 0.02:
        raise BenchError(f"noise: the blocks' shares add to {covered:.4g} V, not the total {total:.4g} V")


if __name__ == "__main__":
    main(bench)
