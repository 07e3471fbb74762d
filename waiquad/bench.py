import resource
import sys

from waiquad import logicsim, loopparams, measure, model, spice, tuning

FAILURES = (spice.SimulationError, measure.MeasureError, tuning.TuningError, model.ModelError,
            loopparams.ParameterError, logicsim.LogicSimError)


def run(name, main):
    """Run a bench's main and exit with its status; a failed simulation or measurement prints
    the bench's name and the cause and exits 1."""
    try:
        status = main()
    except FAILURES as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)


def cpu_minutes():
    """CPU minutes of this process and the simulators it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
