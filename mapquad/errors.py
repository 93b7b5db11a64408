class MeasurementError(ValueError):
    """A figure cannot be measured from the data given."""


# ngspice goes on from a transient start, or with no operating point at all, when the
# operating point fails; only its log says so
FAILED_OPERATING_POINT = (
    "transient op started",
    "operating point could not be simulated",
    "operating point failed",
    "source stepping failed",
)


def check_operating_point(text, source):
    """Raise unless the simulator log text shows every operating point found."""
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.lower()
        if any(marker in lowered for marker in FAILED_OPERATING_POINT):
            raise MeasurementError(f"{source}:{number}: operating point failed: {line.strip()}")
