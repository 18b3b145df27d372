#!/usr/bin/env python3
"""Trim search: code found at typical for this seed, residual at the corner"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cabhold import bench, pedestal  # noqa: E402

# Read the fourth hold alone, since the held difference has settled by then at every corner
CYCLES = 4
AVERAGED = 1
BODY = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_body.sp")


def control(codes):
    """Run each code in one process, so the mismatch draw is shared"""
    lines = []
    for code in codes:
        pins = pedestal.trim_pins(code)
        lines += [f"alterparam bit{bit}={pins['trim' + str(bit)]}" for bit in range(5)]
        lines += ["reset", f"tran 100p {50 * CYCLES}n 0 1n", "let held_diff = v(holdp) - v(holdn)"]
        lines += [
            "let total = 0",
            "let index = 0",
            f"while index < {AVERAGED}",
            f"  let when = 50n + 50n*({CYCLES - AVERAGED} + index)",
            "  meas tran sample find held_diff at=$&when",
            "  let total = total + sample",
            "  let index = index + 1",
            "end",
            f"let pedestal_mv = total / {AVERAGED} * 1000",
            f'echo "{code_name(code)} = $&pedestal_mv"',
        ]
    return "\n".join(lines)


def code_name(code):
    return f"pedestal_code_{code:+d}".replace("+", "p").replace("-", "m")


def measure(settings, header_path, codes, name):
    body = open(BODY).read()
    text = bench.deck(f"cabhold trim {name}", header_path, settings["SIGNOFF_NETLIST"], body, control(codes))
    output = bench.run_ngspice(text, settings["SIGNOFF_DIR"], name)
    figures = bench.read_figures(output, [code_name(code) for code in codes])
    return {code: figures[code_name(code)] for code in codes}


def main():
    settings = bench.environment()
    folder = settings["SIGNOFF_DIR"]

    # Find the code at typical, 1.2 V and 27 C
    header = open(settings["SIGNOFF_HEADER"]).read()
    typical_path = os.path.join(folder, "typical_header.spice")
    with open(typical_path, "w") as handle:
        handle.write(bench.typical_header(header))
    probe = pedestal.CODE_PROBE
    typical = measure(settings, typical_path, [0, probe], "typical")
    typical_step = pedestal.unit_step(typical[0], typical[probe], probe)
    code = pedestal.trim_code(typical[0], typical_step)
    print(f"trim: typical pedestal {typical[0]:.4f} mV, step {typical_step:.4f} mV, code {code:+d}", file=sys.stderr)

    # Apply it at the corner, reusing the typical runs at tt
    # A mismatch sample needs only the pedestal before and after trim at the corner, since the
    # unit step is judged on the run without mismatch, so it skips the probe code there.
    sample = "mismatch" in header
    if settings["SIGNOFF_CORNER"] == "tt":
        corner = typical | (measure(settings, settings["SIGNOFF_HEADER"], [code], "corner") if code not in typical else {})
    else:
        codes = [0] if sample else [0, probe]
        if code not in codes:
            codes.append(code)
        corner = measure(settings, settings["SIGNOFF_HEADER"], codes, "corner")

    print(f"code = {code}")
    print(f"typical_pretrim_mv = {abs(typical[0]):.5f}")
    print(f"pretrim_mv = {abs(corner[0]):.5f}")
    print(f"residual_mv = {abs(corner[code]):.5f}")
    if probe in corner:
        print(f"step_mv = {pedestal.unit_step(corner[0], corner[probe], probe):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, pedestal.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
