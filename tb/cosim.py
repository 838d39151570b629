import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "mash111.sv", ROOT / "rtl" / "mash111_cosim.sv"]
DEFAULT_IMAGE = ROOT / "build" / "rtl" / "mash111_cosim.vvp"
K_SPREAD_OFF = 11184811


def build_vvp(image=DEFAULT_IMAGE, k_before=K_SPREAD_OFF, k_after=K_SPREAD_OFF,
              acc_reset=(0, 0, 0), carry_reset=0, s_reset=4):
    """Compile mash111_cosim into a vvp image that d_cosim loads through ivlng."""
    for value in (k_before, k_after, *acc_reset):
        if not 0 <= int(value) < 2**24:
            raise ValueError(f"{value} does not fit 24 bits")
    if not 0 <= int(carry_reset) < 8 or not 1 <= int(s_reset) <= 8:
        raise ValueError("carry_reset is 3 bits and s_reset lies in 1..8")

    image = Path(image).resolve()
    image.parent.mkdir(parents=True, exist_ok=True)
    top = "mash111_cosim"
    settings = {
        "K_BEFORE": k_before, "K_AFTER": k_after,
        "ACC1_RESET": acc_reset[0], "ACC2_RESET": acc_reset[1], "ACC3_RESET": acc_reset[2],
        "CARRY_RESET": carry_reset, "S_RESET": s_reset,
    }
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={int(value)}" for name, value in settings.items()]
    command += [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed for {image}:\n{result.stderr}")
    return image


def model_card(name, image, delay=10e-12):
    """The .model line of a d_cosim instance running the image in Icarus."""
    return (f'.model {name} d_cosim simulation="ivlng" '
            f'sim_args=["{Path(image).resolve()}"] delay={delay:g}')


def control_lines(name="mash", step_time=None):
    """Reset pulse and K step for a d_cosim instance named name.

    rst_n is low from 0.15 to 0.5 ns, which loads the reset state before any fdiv
    edge, and step goes high at step_time to select K_AFTER.
    """
    lines = [f"v{name}_reset {name}_reset_source 0 pwl(0 1 0.1n 1 0.15n 0 0.5n 0 0.55n 1)"]
    if step_time is None:
        lines.append(f"v{name}_step {name}_step_source 0 0")
    else:
        lines.append(f"v{name}_step {name}_step_source 0 "
                     f"pwl(0 0 {step_time:.9e} 0 {step_time + 1e-12:.9e} 1)")
    lines += [
        f"a{name}_control [{name}_reset_source {name}_step_source] [{name}_rst_n {name}_step] "
        f"{name}_control",
        f".model {name}_control adc_bridge in_low=0.5 in_high=0.5 "
        "rise_delay=1e-12 fall_delay=1e-12",
    ]
    return lines


def digital_lines(image, name="mash", fdiv="fdiv", outputs=("s0", "s1", "s2", "s3"),
                  step_time=None):
    """Instance on digital nodes: fdiv in, s0..s3 out."""
    return control_lines(name, step_time) + [
        f"a{name} [{fdiv} {name}_rst_n {name}_step] "
        f"[{outputs[3]} {outputs[2]} {outputs[1]} {outputs[0]}] {name}",
        model_card(name, image),
    ]


def analog_lines(image, name="mash", fdiv="fdiv", outputs=("s0", "s1", "s2", "s3"),
                 vdd_logic=1.2, edge=50e-12, resistance=500, step_time=None):
    """Instance between analog nodes: fdiv sampled at half vdd_logic, s0..s3 driven at
    vdd_logic with real edges through a source resistance."""
    digital = [f"{name}_{output}" for output in outputs]
    lines = [
        f"a{name}_clock [{fdiv}] [{name}_fdiv] {name}_clock",
        f".model {name}_clock adc_bridge in_low={vdd_logic / 2:g} in_high={vdd_logic / 2:g} "
        "rise_delay=1e-12 fall_delay=1e-12",
    ]
    lines += digital_lines(image, name, f"{name}_fdiv", digital, step_time)
    lines += [
        f"a{name}_drive [{' '.join(digital)}] [{' '.join(node + '_source' for node in digital)}] "
        f"{name}_drive",
        f".model {name}_drive dac_bridge out_low=0 out_high={vdd_logic:g} "
        f"t_rise={edge:g} t_fall={edge:g}",
    ]
    lines += [f"r{node} {node}_source {output} {resistance:g}"
              for node, output in zip(digital, outputs)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["build"])
    parser.add_argument("--image", type=Path, default=DEFAULT_IMAGE)
    parser.add_argument("--k-before", type=int, default=K_SPREAD_OFF)
    parser.add_argument("--k-after", type=int, default=K_SPREAD_OFF)
    arguments = parser.parse_args(argv)
    image = build_vvp(arguments.image, arguments.k_before, arguments.k_after)
    print(image)


if __name__ == "__main__":
    sys.exit(main())
