"""Sizing of cusp_supervisor: per-corner ngspice workers and the Optuna study that drives them."""


class SizingError(RuntimeError):
    """A study or harness input that can't be used, or a library that isn't installed."""


def require(module, purpose):
    """Imports a library of the sizing extra, or stops with what to install."""
    import importlib
    try:
        return importlib.import_module(module)
    except ImportError as error:
        raise SizingError(f"{purpose} needs the Python package {module.split('.')[0]} ({error}); install the project "
                          "with `pip install -e '.[sizing]'` on Python 3.12 or newer, as `make venv` does") from None
