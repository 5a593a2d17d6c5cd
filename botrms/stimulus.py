import math

R_LINE = 50.0
SLOPE_BITS, ICPT_BITS = 7, 10


class CodeError(ValueError):
    """A code outside its DAC's range."""


def vrms(p_dbm):
    return math.sqrt(10 ** (p_dbm / 10) * 1e-3 * R_LINE)


def _bits(code, n, name):
    if not (isinstance(code, int) and not isinstance(code, bool) and 0 <= code < 2 ** n):
        raise CodeError(f"{name} code {code!r} is outside 0..{2 ** n - 1}")
    return [(code >> k) & 1 for k in reversed(range(n))]


def code_pins(slope, icpt):
    """[(pin, bit), ...] of both codes, most significant bit first: sl6..sl0, then ic9..ic0."""
    pins = [(f"sl{k}", bit) for k, bit in zip(range(SLOPE_BITS - 1, -1, -1), _bits(slope, SLOPE_BITS, "slope"))]
    pins += [(f"ic{k}", bit) for k, bit in zip(range(ICPT_BITS - 1, -1, -1), _bits(icpt, ICPT_BITS, "intercept"))]
    return pins


def code_sources(slope, icpt):
    return "\n".join(f"V{pin} {pin} 0 {'{vdd}' if bit else 0}" for pin, bit in code_pins(slope, icpt))


def line_source(tones):
    """Open-circuit source for tones = [(p_dbm on the line, f_hz), ...], twice the line's
    amplitude because 50 ohm drives 50 ohm."""
    parts = []
    for i, (p, f) in enumerate(tones):
        parts.append(f"Vs{i} src{i} src{i + 1} dc 0 sin(0 {2 * math.sqrt(2) * vrms(p):.9g} {f:.9g})")
    parts.append(f"Vsend src{len(tones)} 0 dc 0")
    return "\n".join(parts)
