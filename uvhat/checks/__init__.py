# ----------------------------------------------------------------------------
# __init__.py : own checks and their shared output reading
# ----------------------------------------------------------------------------


def failed_lines(output):
    """Lines of a batch ngspice output that tell of an aborted analysis."""
    return [line.strip() for line in output.splitlines()
            if "aborted" in line or "too small" in line]


def result_lines(output):
    """Stripped lines that a check deck printed under the word 'result'."""
    for line in output.splitlines():
        line = line.strip()
        if line.split()[:1] == ["result"]:
            yield line
