"""Model bench"""

import argparse
import dataclasses
import json
import sys

from model import blocks, decimator, kit, mismatch, noise, sensor
from model.equations import FrontEnd
from model.netlist import NetlistError
from model.perturb import Perturbation

CONVERSION_HEADER = "rtl/husotherm_conversion.svh"
RESULTS = "model_results.json"


def build(setup):
    """Simulate the blocks at the setup's corner and assemble the model."""
    statistics = kit.read_statistics()
    perturbation = Perturbation(setup.cells, blocks.FRONT_END_CELLS, statistics)
    resistors = [group for group in perturbation.groups if group.cell == "fe_core" and group.kind == "resistor"]
    if not resistors:
        raise NetlistError("fe_core holds no rppd chain")
    width, length = resistors[0].width, resistors[0].length
    statistics.rppd_size = (width, length)
    statistics.rppd_sigma = blocks.resistor_sigma(setup, width, length)
    statistics.hbt_library = setup.library("cornerHBT.lib")[1].lower()
    print(f"model: rppd unit sigma {100 * statistics.rppd_sigma:.3f} % at w {width * 1e6:g} um, l {length * 1e6:g} um "
          f"(kit mismatch library, {blocks.RESISTOR_SAMPLES} units)", flush=True)
    perturbation = Perturbation(setup.cells, blocks.FRONT_END_CELLS, statistics)

    # Operating point and mismatch steps at every temperature
    sweeps = blocks.front_end_sweeps(setup, perturbation)
    temperatures, devices, up, down = mismatch.sensitivities(perturbation, sweeps)

    # Charge per bit and per pair of transitions at the corner's own temperature
    charge = blocks.charge_per_bit(setup)
    transition = blocks.transition_charge(setup)
    print(f"model: a pair of bit transitions adds {100 * transition.pair_charge:.4f} % of (I_PTAT + I_CTAT) T "
          f"at the summing node ({transition.pairs} pairs)", flush=True)

    # Noise at both ends and at 27 C
    spectra = blocks.front_end_noise(setup, blocks.noise_candidates(setup, sweeps))
    noise_parts = {}
    for temperature, vectors in spectra.items():
        total, parts, resistors_noisy = noise.noise_figures(vectors)
        noise_parts[f"{temperature:g}"] = {"total": total, "white": parts["white"], "flicker": parts["flicker"],
                                          "rppd_count": len(resistors_noisy),
                                          "rppd_noisy": sum(value > 0 for value in resistors_noisy.values())}

    # Front-end equations from the unperturbed points
    chains = {mismatch.source_name(group): group.count for group in resistors}
    if "R_PTAT" not in chains or "R_CTAT" not in chains:
        raise NetlistError("fe_core has no R_PTAT or R_CTAT chain")
    front_end = FrontEnd(temperatures,
                         [sweep.base("q1") - sweep.base("q8") for sweep in sweeps],
                         [sweep.base("vbe") for sweep in sweeps],
                         [sweep.base("iptat") for sweep in sweeps],
                         [sweep.base("ictat") for sweep in sweeps],
                         chains["R_PTAT"], chains["R_CTAT"], charge["ptat"], charge["ctat"])
    density = kit.capacitor_density(*setup.library("cornerCAP.lib"))
    coefficients = sensor.modulator_coefficients(setup.cells, (setup.root / "spice" / "modulator.spice").read_text(),
                                                 density)
    coefficients = dataclasses.replace(coefficients, pair_charge=transition.pair_charge)
    return sensor.Model(setup.corner, front_end, temperatures, devices, up, down, coefficients, noise_parts,
                        {key: value for key, value in vars(statistics).items()})


def figures(model, conversion, refit=False):
    """Every figure the bench prints, in order."""
    gain = conversion.gain_c
    hot, cold, room = model.index(sensor.HOT_C), model.index(sensor.COLD_C), model.index(mismatch.ROOM_C)
    front = model.front_end
    out = {}
    out["i_ptat_na"] = front.i_ptat[room] * 1e9
    out["i_ctat_na"] = front.i_ctat[room] * 1e9
    out["delta_vbe_mv"] = front.delta_vbe[room] * 1e3
    out["delta_vbe_excess_pct"] = 100 * float(front.delta_vbe_excess(mismatch.ROOM_C))
    out["ptat_charge_error_pct"] = 100 * front.ptat_charge_error
    out["ctat_charge_error_pct"] = 100 * front.ctat_charge_error
    out["pair_charge_pct"] = 100 * model.coefficients.pair_charge
    out["noise_transfer_ratio"] = model.coefficients.noise_transfer_ratio
    out["ctat_units"] = front.ctat_units
    out["conversion_gain_c"] = gain

    # Nominal reading and bow through the modulator and the logic
    nominal = model.readings(model.nominal_mu()[None, :], conversion)[0]
    out["untrimmed_room_c"] = nominal[room] - mismatch.ROOM_C
    bow = mismatch.trimmed(nominal[None, :], model.temperatures)[0]
    out["bow_cold_c"] = bow[cold]
    out["bow_hot_c"] = bow[hot]

    # Trimmed error, every source
    drawn = sensor.global_spread_drawn(model)
    errors = sensor.trimmed_errors(model, conversion, include_global=drawn)
    envelope = mismatch.three_sigma_envelope(errors)
    out["global_spread_drawn"] = int(drawn)
    out["trimmed_error_cold_c"] = envelope[cold]
    out["trimmed_error_hot_c"] = envelope[hot]
    out["trimmed_error_c"] = float(envelope.max())
    out["trimmed_error_worst_temperature_c"] = float(model.temperatures[int(envelope.argmax())])

    # Global spread drawn once more at a corner library, for comparison only
    if not drawn:
        twice = mismatch.three_sigma_envelope(sensor.trimmed_errors(model, conversion))
        out["trimmed_error_global_twice_c"] = float(twice.max())

    # Per-device mismatch alone, as the mismatch bench draws it
    alone = sensor.mismatch_only(model, gain)
    out["mismatch_cold_3sigma_c"] = alone[cold]
    out["mismatch_hot_3sigma_c"] = alone[hot]

    # Resolution, an estimate from .noise
    resolutions = sensor.resolution(model, gain)
    worst = max(resolutions, key=lambda key: resolutions[key]["total"])
    out["resolution_c"] = resolutions[worst]["total"]
    out["resolution_temperature_c"] = worst
    out["resolution_thermal_c"] = resolutions[worst]["thermal"]
    out["resolution_flicker_c"] = resolutions[worst]["flicker"]
    out["resolution_quantization_c"] = resolutions[worst]["quantization"]
    out["rppd_with_noise"] = min(part["rppd_noisy"] for part in model.noise.values())
    out["rppd_in_noise_runs"] = min(part["rppd_count"] for part in model.noise.values())

    # Refit of a, A and B at typical
    if refit:
        best = sensor.refit(model)
        out["refit_ctat_units"] = best["ctat_units"]
        out["refit_a"] = best["a"]
        out["refit_gain_c"] = best["gain"]
        out["refit_offset_c"] = best["offset"]
        chosen = sensor.conversion_of(best["gain"], best["offset"])
        refit_errors = sensor.trimmed_errors(model, chosen, best["ctat_units"])
        refit_envelope = mismatch.three_sigma_envelope(refit_errors)
        out["refit_trimmed_error_c"] = float(refit_envelope.max())
        out["refit_trimmed_error_cold_c"] = refit_envelope[cold]
        out["refit_trimmed_error_hot_c"] = refit_envelope[hot]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=CONVERSION_HEADER, help="conversion header of the logic")
    parser.add_argument("--results", help="reuse a saved model instead of simulating")
    args = parser.parse_args(argv)
    conversion = decimator.read_conversion(args.header)
    if args.results:
        model = sensor.Model.load(args.results)
    else:
        setup = blocks.Setup.from_environment()
        model = build(setup)
        path = setup.folder / RESULTS
        path.write_text(json.dumps(model.to_json(), indent=1))
        print(f"model: wrote {path}")
    print(f"model: figures at {model.corner} from block simulations of this corner; "
          f"resolution is an estimate from .noise", flush=True)
    for name, value in figures(model, conversion, refit=model.corner == "tt").items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, NetlistError, kit.KitError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
