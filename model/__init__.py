"""larch-pile error model"""


class ModelError(Exception):
    """A simulation, a file or a check that the model relies on failed."""
