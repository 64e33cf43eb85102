#!/usr/bin/env python3
"""The channel model against the analog core's transistors, line-end level at codes 32, 128, 224."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import line_vectors as lv  # noqa: E402
import measure_lines as ml  # noqa: E402
import model_figures as mf  # noqa: E402
import parameters  # noqa: E402
import run  # noqa: E402
import trim_figures as tf  # noqa: E402
import trim_mismatch as tm  # noqa: E402

# each line after a lower code, so that the output meets the ramp before the hold as in a still
# image; the trim is fixed at its reset state as in the other core benches
CODES = (32, 128, 224)
TRIM_STATE = 2 * lv.LEVEL_TRIM


def core_deck(env, vectors, stop_ns, data):
    return f"""agreement: whole lines at codes {', '.join(str(code) for code in CODES)} on the analog core
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {tm.kit_cells()}
.include {os.path.join(ROOT, 'spice/channel.spice')}
.include {os.path.join(ROOT, 'benches/ramp_bus.spice')}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
bibias vdda ibias i=1u*(temper+273.15)/300.15
ibias_trim vdda ibias_trim 30n

* controls as the logic would give them, and the ramp index
asrc [hold_v sel_a_v sel_b_v cal_en_v strobe_v swap_v trim4_v trim3_v trim2_v trim1_v trim0_v half_v
+ r5_v r4_v r3_v r2_v r1_v r0_v] controls
.model controls d_source input_file="{vectors}"
adrive [hold_v sel_a_v sel_b_v cal_en_v strobe_v swap_v trim4_v trim3_v trim2_v trim1_v trim0_v half_v]
+ [hold sel_a sel_b cal_en strobe swap trim4 trim3 trim2 trim1 trim0 half] logic_pins
.model logic_pins dac_bridge out_low=0 out_high={{vddd}} t_rise=100p t_fall=100p
aramp [r5_v r4_v r3_v r2_v r1_v r0_v] [r5 r4 r3 r2 r1 r0] ramp_index
.model ramp_index dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
xramp r5 r4 r3 r2 r1 r0 vrn vrp 0 ramp_buses

xcore vdda vddd 0 ibias ibias_trim vrn vrp out out
+ hold sel_a sel_b cal_en strobe swap 0 0 trim4 trim3 trim2 trim1 trim0 half vddd decision channel_core
xdecision decision 0 0 vddd vddd decision_r sky130_fd_sc_hd__buf_1
xcol out col_far 0 column_line

* XSPICE parts make ngspice tighten trtol to 1 for the whole run; the default of 7 is kept.
.option xtrtol=7

.control
set num_threads=1
save v(out)
set wr_singlescale
set wr_vecnames
tran 5n {stop_ns / 1000:.3f}u
wrdata {data} v(out)
.endc
.end
"""


def transistor_lines(env):
    folder = env["SIGNOFF_DIR"]
    sched, stop_ns = lv.build_span(codes=CODES)
    vectors = tm.write(folder, "agreement.vec", lv.render(sched, lv.LEVEL_COLUMNS))
    data = os.path.join(folder, "agreement.dat")
    tm.ngspice(env, "agreement_core", core_deck(env, vectors, stop_ns, data))
    try:
        waves = ml.read_waves(data)
        return {line.code: ml.value_at(waves, "v(out)", line.judge_ns * 1e-9) for line in sched.lines}
    except ml.MeasureError as error:
        raise tf.TrimError(str(error)) from None


def main():
    env = tm.environment()
    files, figures = parameters.measure(env)
    transistors = transistor_lines(env)
    model, _ = run.run_lines(env["SIGNOFF_DIR"], list(CODES), files, trim_state=TRIM_STATE)
    figures.update(mf.agreement(model, transistors))
    for code in CODES:
        figures[f"transistor_{code}_mv"] = (transistors[code] - ml.ideal_volts(code)) * 1e3
        figures[f"model_{code}_mv"] = (model[code] - ml.ideal_volts(code)) * 1e3
    tf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (tf.TrimError, mf.FigureError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
