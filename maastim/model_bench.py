"""Command bench model: block benches, the model fitted to them, then model against transistors."""

import os
import sys
from pathlib import Path

from . import model, spice
from .data import MeasurementError, check_finite, print_figures

# loaded into every ngspice run by the configuration's [spice] osdi
OSDI = Path("build/model/stim_channel.osdi")


def environment() -> tuple[Path, Path, Path]:
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set; run this through signoff")
        paths.append(Path(value))
    for path in paths[:2]:
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found")
    return paths[0], paths[1], paths[2]


def run_bench(root: Path, folder: Path, name: str, header: Path, netlist: Path | None,
              params: dict[str, float] | None = None) -> dict[str, list[float]]:
    deck = (root / "benches" / f"{name}.sp").read_text()
    log = spice.run(spice.compose(deck, root, header, netlist, params), folder, name)
    return spice.printed(log)


def main() -> int:
    root = Path.cwd()
    try:
        header, netlist, folder = environment()
        if not (root / OSDI).is_file():
            raise MeasurementError(f"{OSDI}: not built, run make model")

        # block benches
        array = spice.single(
            run_bench(root, folder, "model_array", header, netlist), model.ARRAY_VALUES,
            "model_array")
        mirror = spice.single(
            run_bench(root, folder, "model_mirror", header, netlist), model.MIRROR_VALUES,
            "model_mirror")
        steer = spice.single(
            run_bench(root, folder, "model_steer", header, netlist, {"mi_level": mirror["v_mi"]}),
            model.STEER_VALUES, "model_steer")
        switch = spice.single(
            run_bench(root, folder, "model_return", header, netlist), model.RETURN_VALUES,
            "model_return")

        # model parameters
        parameters = {
            **model.array_parameters(array),
            **model.mirror_parameters(mirror),
            **model.steer_parameters(steer),
            **model.return_parameters(switch),
        }
        (folder / "model_parameters.spice").write_text(model.model_card(parameters))

        # the model and the transistors, same deck conditions
        behaviour = run_bench(root, folder, "model_full_scale", header, None)
        transistors = run_bench(root, folder, "full_scale", header, netlist)
        figures = model.full_scale_figures(behaviour.get("fs_ua", []), transistors.get("fs_ua", []))
        figures += model.parameter_figures(parameters)
        figures += [
            (name, value) for name, value in spice.single(
                behaviour, ["idd_idle_ua", "icc_idle_ua", "icc_ano_ua"], "model_full_scale"
            ).items()
        ]
        check_finite(figures)
    except (MeasurementError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
