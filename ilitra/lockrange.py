"""Lock range after trim at one corner, and the model's band from block runs at that corner."""

import math
from dataclasses import replace

from ilitra import command, edges, model, parameters, trim

FREE_RUN = """save v(n1) v(n2) v(n3)
alterparam damp = 2e9
reset
tran 1p 4n 1.5n 2p
wrdata free_run.txt v(n1) v(n2) v(n3)
alterparam damp = 0"""


def model_figures(folder, code, f_free):
    """The model's band from the stage and doubler blocks at this corner and code."""
    swing = parameters.node_amplitude(folder / "free_run.txt", f_free)
    tank = parameters.run_tank(folder, code, f_free)
    stage, stages, band = parameters.run_model(folder, code, f_free, swing)
    i_inj = parameters.run_doubler(folder, command.drive(), swing, "doubler_block") * 1e-3
    return {"v_node": swing, "q_small_signal": tank["q"], "stage_turn_deg": stage["turn_deg"],
            "stage_gain": stage["gain"], "f0_tank_ghz": stage["f0_hz"] / 1e9, "q_loaded": stage["q"],
            "excess_deg": math.degrees(stage["excess_rad"]), "turn_fit_rms_deg": stage["fit_rms_deg"],
            "probe_gain_full": stage["probe_gains"][0], "probe_gain_reduced": stage["probe_gains"][1],
            "holding_share": stage["holding_share"], "gain_margin": stage["gain_margin"],
            **{f"gain_swing_{share:g}": gain for share, gain in zip(parameters.SWING_SHARES, stage["swing_gains"])},
            "drive_exponent": stage["drive_exponent"], "drive_curvature": stage["drive_curvature"],
            "injection_ratio": stage["ratio"],
            "i_inj_ma": i_inj * 1e3, "i_osc_ma": i_inj / stage["ratio"] * 1e3,
            "model_f_free_ghz": model.free_running(stages) / 1e9,
            "model_f_low_ghz": band[0] / 1e9, "model_f_high_ghz": band[1] / 1e9,
            "model_range_pct": model.range_pct(band), **thesis_range(stages)}


def thesis_range(stages):
    """The thesis' band with the same parameters, for information: with strong injection it
    reaches past half the frequency, and the log says so in place of a figure."""
    try:
        hard = model.lock_band([replace(each, gain_margin=math.inf, drive_exponent=0.0, drive_curvature=0.0)
                                for each in stages])
    except ValueError as error:
        print(f"model_hard_range_pct not given: {error}")
        return {}
    return {"model_hard_range_pct": model.range_pct(hard)}


def main():
    folder = command.folder()
    body = "\n".join([command.circuit(), ".control", command.control("trim_search.inc"), FREE_RUN,
                      "set edge_state = edges_state.json",
                      command.control("lock_edges.inc"), ".endc"])
    command.run("ilitra lock edges after trim", body, folder, "lockrange")
    code, f_free = trim.chosen_free(folder / "trim_table.txt")
    command.say("trim_code_chosen", code)
    command.say("f_free_ghz", f_free / 1e9)
    command.say("residual_pct", trim.residual_pct(f_free))
    measured = edges.figures(edges.load(folder / "edges_state.json"))
    for name, value in measured.items():
        command.say(name, value)

    figures = model_figures(folder, code, f_free)
    for name, value in figures.items():
        command.say(name, value)
    command.say("model_error_pct", (figures["model_range_pct"] / measured["range_pct"] - 1) * 100)


if __name__ == "__main__":
    command.entry("lockrange", main)
