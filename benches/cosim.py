"""The MASH modulator as a Verilated d_cosim block for ngspice decks."""

import argparse
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cosim" / "build.sh"
SOURCES = [ROOT / "benches" / "cosim" / "qs_mash_cosim.v", ROOT / "rtl" / "qs_mash.sv"]
LIBRARY = "qs_mash_cosim.so"

# per fin 27 nm x 34 nm of diffusion
FIN_AREA = 9.18e-16
FIN_PITCH = 27e-9
DIFFUSION_LENGTH = 34e-9


class BuildError(RuntimeError):
    pass


def build(outdir=None) -> Path:
    """Verilate qs_mash into outdir (build/cosim by default) and return the library path."""
    folder = Path(outdir) if outdir is not None else ROOT / "build" / "cosim"
    for source in SOURCES + [SCRIPT]:
        if not source.is_file():
            raise BuildError(f"missing {source}")
    result = subprocess.run(["sh", str(SCRIPT), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BuildError(f"cosim build failed ({result.returncode}):\n{result.stderr}")
    library = folder.resolve() / LIBRARY
    if not library.is_file() or result.stdout.strip() != str(library):
        raise BuildError(f"cosim build gave no {library}:\n{result.stdout}{result.stderr}")
    return library


def _junction(nfin: int) -> str:
    area = nfin * FIN_AREA
    perimeter = 2 * (nfin * FIN_PITCH + DIFFUSION_LENGTH)
    return f"asej={area:.3e} adej={area:.3e} psej={perimeter:.3e} pdej={perimeter:.3e}"


def _inverter(name: str, source: str, out: str, nfin: int, supply: str, ground: str,
              why: str) -> list[str]:
    junction = _junction(nfin)
    return [
        f"* {why}",
        f"N{name}n {out} {source} {ground} {ground} nmos_rvt l=20n nfin={nfin} {junction}",
        f"N{name}p {out} {source} {supply} {supply} pmos_rvt l=20n nfin={nfin} {junction}",
    ]


def netlist(so_path, clk_node, k_nodes, k_int, frac, frac_en, vdd_param="vdd", *,
            dither=0, reset_node=None, supply="vdd", ground="vss", wire_param="cwire",
            clock_to_q=30e-12, prefix="mash") -> str:
    """ngspice lines for one modulator clocked by clk_node and driving k_nodes (k0, k1, k2).

    The word k_int, frac, frac_en and dither (1 for the dithered mode) is held constant. With
    reset_node given, rst_n follows it (threshold at half the supply). Without it rst_n is tied
    high and the Verilated registers start at zero. That is the reset state except for the LFSR,
    which the dithered mode's first edge loads with its seed, as it clears on the change of mode.
    Each k bit leaves through a dac_bridge with 15 ps edges and two rvt inverters, the way a
    flop's output stage would drive the divider.
    """
    so_path = Path(so_path)
    if not so_path.is_file():
        raise BuildError(f"no cosim library at {so_path}")
    k_nodes = list(k_nodes)
    if len(k_nodes) != 3:
        raise ValueError(f"k_nodes must name k0, k1 and k2, got {k_nodes!r}")
    for name, value, high in (("k_int", k_int, 7), ("frac", frac, 0xFFFF)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= high:
            raise ValueError(f"{name} = {value!r} is outside 0..{high}")
    for name, value in (("frac_en", frac_en), ("dither", dither)):
        if value not in (0, 1):
            raise ValueError(f"{name} = {value!r} is not a bit")
    if not 0 < clock_to_q < 1e-9:
        raise ValueError(f"clock_to_q = {clock_to_q!r} s is not a flop delay")

    vdd = vdd_param
    p = prefix
    one, zero = f"{p}_one", f"{p}_zero"

    def constant(bit):
        return one if bit else zero

    # input vector: rst_n, dither, frac_en, k_int[2:0], frac[15:0], clk
    rst_n = f"{p}_rst_n" if reset_node is not None else one
    inputs = [rst_n, constant(dither), constant(frac_en)]
    inputs += [constant((k_int >> bit) & 1) for bit in (2, 1, 0)]
    inputs += [constant((frac >> bit) & 1) for bit in range(15, -1, -1)]
    inputs.append(f"{p}_clk")
    outputs = [f"{p}_d{bit}" for bit in (2, 1, 0)]

    lines = [
        f"* {p}: qs_mash through d_cosim, k_int={k_int} frac={frac} frac_en={int(bool(frac_en))}"
        f" dither={int(bool(dither))}",
        f".model {p}_adc adc_bridge (in_low={{{vdd}/2}} in_high={{{vdd}/2}}"
        " rise_delay=1p fall_delay=1p)",
        f".model {p}_dac dac_bridge (out_low=0 out_high={{{vdd}}} out_undef={{{vdd}/2}}"
        " input_load=1e-15 t_rise=15p t_fall=15p)",
        f".model {p}_pullup d_pullup",
        f".model {p}_pulldown d_pulldown",
        f'.model {p}_cosim d_cosim (simulation="{so_path.resolve()}" delay={clock_to_q:.3e})',
        f"A{p}one {one} {p}_pullup",
        f"A{p}zero {zero} {p}_pulldown",
        f"A{p}clk [{clk_node}] [{p}_clk] {p}_adc",
    ]
    if reset_node is not None:
        lines.append(f"A{p}rst [{reset_node}] [{rst_n}] {p}_adc")

    # one instance per library file, because the shim keeps its output history in statics
    lines.append(f"A{p} [{' '.join(inputs)}] [{' '.join(outputs)}] {p}_cosim")

    # output drivers
    lines.append(f"A{p}dac [{' '.join(outputs)}] [{' '.join(f'{p}_a{bit}' for bit in (2, 1, 0))}]"
                 f" {p}_dac")
    for bit, node in enumerate(k_nodes):
        middle = f"{p}_b{bit}"
        lines += _inverter(f"{p}i{bit}", f"{p}_a{bit}", middle, 2, supply, ground,
                           "small first stage, as inside a flop")
        lines += _inverter(f"{p}o{bit}", middle, node, 3, supply, ground,
                           "x1 output stage of a standard-cell flop")
        lines.append(f"C{middle} {middle} {ground} {{{wire_param}}}")
        lines.append(f"C{p}_k{bit} {node} {ground} {{{wire_param}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", metavar="FOLDER", default=None,
                        help="output folder (default build/cosim)")
    print(build(parser.parse_args().build))
