"""A frame on the channel's transistors and on the real-number model, with the same pulses."""

from concurrent.futures import ThreadPoolExecutor

from . import bench, model, protocol
from .measure import count_edges, logic_threshold


def measure(pulses):
    vdd = float(bench.environment("VDD"))
    probes = dict(bench.PROBES)
    probes.update({name: f"v({name})" for name in protocol.COUNT_BITS + protocol.FLAGS})

    # the transistor frame and the model's block run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        channel = pool.submit(bench.run, "frame", protocol.frame_tracks(), pulses,
                              protocol.LATCH_READ[1], probes=probes)
        block = pool.submit(model.run_block)
        waves, cpu = channel.result()
        parameters, cpu_block = block.result()

    gain, package, _ = protocol.CALIBRATION.measure(waves, pulses)
    strobes = protocol.frame_strobes(waves)
    pumps, overflow, overrange = protocol.frame_latch(waves, vdd, strobes)
    error, counted, injected = protocol.frame_error(waves, pulses, gain, package, pumps,
                                                     overrange)
    held = count_edges(waves["time"], waves["pump_strobe"], logic_threshold(waves["pump_strobe"]),
                       protocol.CALIBRATION.end, protocol.BASELINE)
    modelled, latched = model.frame(parameters, pulses, bench.environment("DIR"))

    return {
        "charge_error_pct": abs(error),
        "signed_error_pct": error,
        "model_agreement_pct": model.agreement_pct(modelled, counted),
        "pumps": pumps,
        "strobes": strobes,
        "overflow": overflow,
        "overrange": overrange,
        "model_pumps": latched["count"],
        "model_overrange": latched["overrange"],
        "pumps_before_baseline": held,
        "counted_fc": counted * 1e15,
        "model_counted_fc": modelled * 1e15,
        "injected_fc": injected * 1e15,
        "package_fc": package * 1e15,
        "gain_fc_per_v": gain * 1e15,
        **{f"model_{name}_{model.UNITS[name]}": parameters[name] for name in model.PARAMETERS},
        "cpu_s": cpu + cpu_block,
    }
