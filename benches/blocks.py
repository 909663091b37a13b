# ==============================================================================
# blocks.py    Block benches of the design review
# ==============================================================================

from chains import CODE_BITS, chain_lines, choose_codes, step_at, sweep_figures, unit_delays
from simulation import (DIES, EDGE_S, SOURCE_OHM, bias_lines, bias_state, deck_head, guess_lines, half_supply,
                        meas_values, prepare, pwl, run_spice)

PULSE_UNITS = 9


def pulse_deck(corner, codes, slowest_s):
    """A one-UI 1 from rest, then a one-UI 0 between ones, through nine units of each die."""
    ui = corner.ui_s
    lines = [deck_head(corner, f"one-UI pulses through {PULSE_UNITS} units"), *bias_lines(codes),
             *guess_lines(bias_state(corner, codes))]
    for die, supply, suffix in DIES:
        level = corner.vdd if die == "tx" else corner.param("vdd_rx")
        points = [(0, 0), (200e-12, 0), (200e-12 + EDGE_S, level), (200e-12 + ui, level), (200e-12 + ui + EDGE_S, 0),
                  (1500e-12, 0), (1500e-12 + EDGE_S, level), (2500e-12, level), (2500e-12 + EDGE_S, 0),
                  (2500e-12 + ui, 0), (2500e-12 + ui + EDGE_S, level)]
        lines += [f"Vin_{die} src_{die} 0 {pwl(points)}", f"Rin_{die} src_{die} u_in_{die} {SOURCE_OHM}"]
        lines += chain_lines(die, supply, suffix, f"u_in_{die}", PULSE_UNITS + 1)
    stop = 2700e-12 + 1.3 * (PULSE_UNITS + 1) * slowest_s
    lines += [f".tran 1p {stop:.4e} 0 1p", ".control", "run"]
    last = PULSE_UNITS - 1
    for die, _, _ in DIES:
        half = half_supply(corner, die)
        lines += [f"meas tran one_in_{die} trig v(u_in_{die}) val={half} rise=1 targ v(u_in_{die}) val={half} fall=1",
                  f"meas tran one_out_{die} trig v(u{last}_{die}) val={half} fall=1 targ v(u{last}_{die}) val={half} rise=1",
                  f"meas tran zero_in_{die} trig v(u_in_{die}) val={half} fall=2 targ v(u_in_{die}) val={half} rise=3",
                  f"meas tran zero_out_{die} trig v(u{last}_{die}) val={half} rise=2 targ v(u{last}_{die}) val={half} fall=3"]
    lines += ["echo run_done", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse(corner):
    """Width loss of a one-UI bit after nine units, at each die's chosen code (the worse of 1 and 0, each die)."""
    prepare(corner)
    codes, delays = choose_codes(corner, corner.ui_s)
    text = run_spice(corner, "pulse", pulse_deck(corner, codes, max(delays)))
    found = meas_values(text, [f"{kind}_{end}_{die}" for die, _, _ in DIES for kind in ("one", "zero")
                               for end in ("in", "out")])
    figures = {"code_tx": codes[0], "code_rx": codes[1]}
    for die, _, _ in DIES:
        losses = [100 * abs(found[f"{kind}_out_{die}"] - found[f"{kind}_in_{die}"]) / found[f"{kind}_in_{die}"]
                  for kind in ("one", "zero")]
        figures[f"width_loss_{die}_pct"] = max(losses)
        figures[f"width_one_{die}_ps"] = 1e12 * found[f"one_out_{die}"]
        figures[f"width_zero_{die}_ps"] = 1e12 * found[f"zero_out_{die}"]
    figures["width_loss_pct"] = max(figures["width_loss_tx_pct"], figures["width_loss_rx_pct"])
    return figures



def dac(corner):
    """Unit delay against every code on each die."""
    prepare(corner)
    sweeps = [[], []]
    slowest = 400e-12
    for code in range(2 ** CODE_BITS):
        for die, delay in enumerate(unit_delays(corner, [code, code], slowest)):
            sweeps[die].append(delay)
        slowest = 1.2 * max(sweeps[0][-1], sweeps[1][-1])
    figures = {}
    for (die, _, _), delays in zip(DIES, sweeps):
        figures |= {f"{die}_{name}": value for name, value in sweep_figures(delays).items()}
        nearest = min(range(len(delays)), key=lambda code: abs(delays[code] - corner.ui_s))
        figures[f"{die}_code_nearest"] = nearest
        figures[f"{die}_error_ps"] = 1e12 * (delays[nearest] - corner.ui_s)
        for target_ps in (125, 138):
            figures[f"{die}_step_at_{target_ps}_ps"] = 1e12 * step_at(delays, target_ps * 1e-12)
    (corner.folder / "dac_sweep.csv").write_text(
        "code,tx_ps,rx_ps\n" + "".join(f"{code},{1e12 * a:.3f},{1e12 * b:.3f}\n"
                                         for code, (a, b) in enumerate(zip(*sweeps))))
    return figures
