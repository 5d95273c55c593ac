from .errors import ParameterError
from .kit import KIT

__version__ = "0.1.0"

__all__ = ["KIT", "ParameterError", "__version__"]
