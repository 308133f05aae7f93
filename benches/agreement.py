import channel_run as cr
import hoardcount as hc
import model_blocks as mb

HIT_S = 5e-6
STOP_S = 9e-6
CHARGE_FC = 5.0
THRESHOLDS = (0.40, 0.55)
ACTIVE = ("ven en 0 {vdd}\nvprst prst 0 0\nvfast fast 0 0\n"
          "vtl0 tl0 0 0\nvtl1 tl1 0 0\nvtl2 tl2 0 {vdd}\nvth0 th0 0 0\nvth1 th1 0 0\nvth2 th2 0 {vdd}\n")


def transistor_peak(folder, header, netlist):
    body = ACTIVE + cr.pwl_steps([(HIT_S, CHARGE_FC)])
    control = ("set wr_singlescale\nset wr_vecnames\nsave v(aout) v(temperature) v(vdd)\n"
               f"tran 5n {STOP_S:g} 0 10n\nwrdata agreement_chain.txt v(aout) v(temperature) v(vdd)")
    cr.run(folder, "agreement_chain", cr.deck("agreement: one 5 fC hit on the transistor chain", header, netlist,
                                               THRESHOLDS, body, control))
    table = hc.read_wrdata(folder / "agreement_chain.txt")
    hc.check_corner(folder, float(table["v(temperature)"][0]), float(table["v(vdd)"][0]))
    return hc.measure_pulse(table.scale, table["v(aout)"], injection=HIT_S, stop=STOP_S - 1e-6,
                            baseline_start=HIT_S - 1e-6)


def model_peak(folder, parameters):
    body = "\n".join([
        cr.pwl_steps([(HIT_S, CHARGE_FC)]).replace("vq qsrc", "vq q"),
        "vnoise noise 0 0",
        f"vbl vbl 0 0.3\nvthl vthl 0 {THRESHOLDS[0]}\nvthh vthh 0 {THRESHOLDS[1]}",
        mb.model_line("chain", "q noise vbl vthl vthh aout hitl hith", parameters),
    ])
    control = f"tran 1n {STOP_S:g} 0 5n\nwrdata agreement_model.txt v(aout)"
    cr.run(folder, "agreement_model", mb.model_deck("agreement: one 5 fC hit on the chain model", body, control))
    table = hc.read_wrdata(folder / "agreement_model.txt")
    return hc.measure_pulse(table.scale, table["v(aout)"], injection=HIT_S, stop=STOP_S - 1e-6,
                            baseline_start=HIT_S - 1e-6)


def main():
    folder, header, netlist, _ = cr.environment()
    parameters, residuals = mb.block_parameters(folder, header, netlist)
    model = model_peak(folder, parameters)
    chain = transistor_peak(folder, header, netlist)

    hc.emit("peak_error_pct", 100 * abs(model.amplitude - chain.amplitude) / chain.amplitude)
    hc.emit("model_gain_mv_per_fc", model.amplitude * 1e3 / CHARGE_FC)
    hc.emit("chain_gain_mv_per_fc", chain.amplitude * 1e3 / CHARGE_FC)
    hc.emit("model_peaking_ns", model.peaking_time * 1e9)
    hc.emit("chain_peaking_ns", chain.peaking_time * 1e9)
    mb.emit_parameters(parameters, residuals)


if __name__ == "__main__":
    cr.main(main)
