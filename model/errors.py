"""Model errors"""


class ModelError(ValueError):
    """A parameter, input file or figure that the model cannot use."""
