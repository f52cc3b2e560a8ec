"""A frame on the channel's transistors and on the real-number model, with the same pulses."""

from concurrent.futures import ThreadPoolExecutor

from . import bench, model, protocol

# A count and a residual need less than the calibration's package. Against 1e-4, a channel
# deck at 2e-4 took 20% less CPU, and the tt frames at 0.2 and 0.6 uA counted within 0.04% of
# their charge at 2e-4 when run at 3e-4.
FRAME_RELTOL = 3e-4


def measure(pulses):
    vdd = float(bench.environment("VDD"))
    probes = dict(bench.PROBES)
    probes.update({name: f"v({name})" for name in protocol.COUNT_BITS + protocol.FLAGS})

    # the transistor frame and the block run side by side
    # The block run calibrates the same analog level at the same corner, with `pump` from
    # the bench, and gives the model its parameters, so the channel deck holds the frame alone.
    with ThreadPoolExecutor(max_workers=2) as pool:
        channel = pool.submit(bench.run, "frame", protocol.channel_frame_tracks(),
                              pulses.after(protocol.CALIBRATION.end), protocol.LATCH_READ[1],
                              probes=probes, clock_start=protocol.CLOCK_START,
                              reltol=FRAME_RELTOL)
        block = pool.submit(model.run_block)
        waves, cpu = channel.result()
        parameters, cpu_block = block.result()

    gain, package = parameters["gain"] * 1e-15, parameters["package"] * 1e-15
    strobes = protocol.frame_strobes(waves)
    pumps, overflow, overrange = protocol.frame_latch(waves, vdd, strobes)
    error, counted, injected = protocol.frame_error(waves, pulses, gain, package, pumps,
                                                     overrange)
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
        "counted_fc": counted * 1e15,
        "model_counted_fc": modelled * 1e15,
        "injected_fc": injected * 1e15,
        "package_fc": package * 1e15,
        "gain_fc_per_v": gain * 1e15,
        **{f"model_{name}_{model.UNITS[name]}": parameters[name] for name in model.PARAMETERS},
        "cpu_s": cpu + cpu_block,
    }
