BITS = 5


class TrimError(Exception):
    """The trim found no valid code. Never turned into a code."""


def search(step, bits=BITS):
    """The trimmed code, and the log of (code, asserted) steps in the order run.

    step(code) runs one step and returns (low_after_release, asserted), two bools:
    low_after_release is False when SD rose between the PD release and the signal.
    Raises TrimError on a missing or malformed step result, SD high with no signal, a
    result at either end of the range, or a failed bracket.
    """
    top = (1 << bits) - 1
    log = []

    def run(code):
        result = step(code)
        if (not isinstance(result, tuple) or len(result) != 2
                or not all(isinstance(x, bool) for x in result)):
            raise TrimError(f"step at code {code} gave no result ({result!r})")
        low_after_release, asserted = result
        if not low_after_release:
            raise TrimError(f"SD was high after the PD release with no signal, at code {code}")
        log.append((code, asserted))
        return asserted

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if run(trial):
            code = trial
    if code == 0:
        raise TrimError("trim ended at code 0: the threshold is above 60 mVppd at every code "
                        "(or the code acts the wrong way round)")
    if code == top:
        raise TrimError(f"trim ended at code {top}: the threshold is below 60 mVppd at every code "
                        "(or the code acts the wrong way round)")
    if not run(code):
        raise TrimError(f"bracket failed: SD does not assert at the found code {code}")
    if run(code + 1):
        raise TrimError(f"bracket failed: SD asserts at code {code + 1}, above the found code {code}")
    return code, log


def bits_of(code, bits=BITS):
    """TRIM pin levels (1 or 0), MSB first: TRIM4 .. TRIM0."""
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} out of range")
    return [(code >> b) & 1 for b in reversed(range(bits))]


if __name__ == "__main__":
    # The command lives in tester: run as __main__, this file is a second copy of the
    # module, and its TrimError would not catch the one raised by okalinksense.trim.
    import sys

    from okalinksense.tester import main

    sys.exit(main())
