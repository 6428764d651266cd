class ImatunError(Exception):
    """Base of every error that stops a command with a message."""


class SpecError(ImatunError):
    pass


class PdkError(ImatunError):
    pass


class SimulationError(ImatunError):
    pass


class MeasureError(ImatunError):
    pass
