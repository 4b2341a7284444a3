"""Area search of the LNA sizing."""


class SearchError(RuntimeError):
    pass


# Load the modules after the error class that they share
from . import margins, space, stages, study  # noqa: E402
