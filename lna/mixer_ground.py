"""Common-mode stability with the mixer pair on a ground pin of its own, at the extreme codes, against
where the output ports are referenced, the pin's inductance and a damper beside the core or at the
mixer.

python3 -m lna.mixer_ground --corner ff_cold --netlist build/extracted/lna_core.spice
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lna import damper, measure
from lna.bench import BENCHES, KIT_CORNERS, BenchError, Run, bench_stability

STATES = [(fcode, bcode, mode) for fcode in (0, 15) for bcode in (0, 7) for mode in (1, 0)]


@dataclass
class Variant:
    name: str
    ports: str = "vssm"
    inductance: str = "0.3n"
    core_damper: tuple = None
    mixer_damper: tuple = None


VARIANTS = [
    Variant("ports at the mixer's ground (the crossing)"),
    Variant("ports at the core's VSS", ports="vssc"),
    Variant("ports at board ground", ports="0"),
    Variant("mixer pin 0.1 nH", inductance="0.1n"),
    Variant("mixer pin 1 nH", inductance="1n"),
    Variant("damper beside the core, 25 fF, 150 ohm", core_damper=("25f", "150")),
    Variant("damper beside the core, 100 fF, 50 ohm", core_damper=("100f", "50")),
    Variant("damper beside the core, 1 pF, 25 ohm", core_damper=("1p", "25")),
    Variant("damper at the mixer to its ground, 50 fF, 100 ohm", mixer_damper=("50f", "100")),
    Variant("damper at the mixer to its ground, 100 fF, 50 ohm", mixer_damper=("100f", "50")),
]


class VariantRun(Run):
    """A stability run whose board and ports are written into its own folder."""

    def __init__(self, *args, setup, fourport, **kwargs):
        super().__init__(*args, **kwargs)
        self.setup = setup
        self.fourport = fourport

    def values(self):
        values = super().values()
        values.update(SETUP=str(self.setup), FOURPORT=str(self.fourport))
        return values


def replaced(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise BenchError(f"'{pattern}' matched {count} lines, one expected")
    return result


def variant_files(variant, folder):
    """Board, setup and ports of a variant, written from the committed own-ground files."""
    folder.mkdir(parents=True, exist_ok=True)
    board = replaced((BENCHES / "board_mixer_own.spice").read_text(), r"^\.param lmix=0\.3n$",
                     f".param lmix={variant.inductance}")
    if variant.mixer_damper:
        capacitance, resistance = variant.mixer_damper
        board += f"CXDP outp xdmid {capacitance}\nCXDN outn xdmid {capacitance}\nRXDM xdmid vssm {resistance}\n"
    (folder / "board.spice").write_text(board)

    setup = (BENCHES / "setup_mixer_own.spice").read_text()
    setup = replaced(setup, r"^\.include board_mixer_own\.spice$", f".include {folder / 'board.spice'}")
    setup = re.sub(r"^\.include (\.\./\S+|[a-z_]+\.spice)$",
                   lambda match: f".include {(BENCHES / match.group(1)).resolve()}", setup, flags=re.M)
    (folder / "setup.spice").write_text(setup)

    ports = (BENCHES / "fourport_mixer_own.spice").read_text()
    ports = replaced(ports, r"^(VP3 p3) vssm ", rf"\1 {variant.ports} ")
    ports = replaced(ports, r"^(VP4 p4) vssm ", rf"\1 {variant.ports} ")
    (folder / "fourport.spice").write_text(ports)
    return folder / "setup.spice", folder / "fourport.spice"


def run_variant(variant, index, corner, netlist, folder):
    files = variant_files(variant, folder / f"files_{index}")
    if variant.core_damper:
        capacitance, resistance = variant.core_damper
        damped = folder / f"files_{index}" / "lna_core.spice"
        damped.write_text(damper.damped_netlist(Path(netlist).read_text(), damper.spice_value(capacitance),
                                                damper.spice_value(resistance)))
        netlist = damped
    run = VariantRun("stability", corner, folder / f"run_{index}", netlist=netlist, states=STATES,
                     setup=files[0], fourport=files[1])
    return bench_stability(run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.mixer_ground")
    parser.add_argument("--corner", choices=sorted(KIT_CORNERS), required=True)
    parser.add_argument("--netlist", required=True, help="extracted lna_core")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args(argv)
    folder = Path(args.dir or Path("build") / "mixer_ground" / args.corner).resolve()
    print(f"# {args.corner}, F 0 and 15, B 0 and 7, both modes; mixer on its own ground pin unless named")
    try:
        for index, variant in enumerate(VARIANTS):
            figures = run_variant(variant, index, args.corner, args.netlist, folder)
            print(f"{variant.name}: mu_cm_min {figures['mu_cm_min']:.4f} at {figures['f_mu_cm_min_mhz'] / 1e3:.2f} GHz, "
                  f"mu_min {figures['mu_min']:.4f} at {figures['f_mu_min_mhz'] / 1e3:.2f} GHz", flush=True)
    except (BenchError, damper.DamperError, measure.MeasureError, OSError, ValueError) as error:
        print(f"mixer_ground failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
