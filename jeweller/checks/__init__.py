import importlib

KINDS = ("devfit", "capacitance", "paths", "mapping")


class CheckFailed(RuntimeError):
    pass


def load(kind):
    if kind not in KINDS:
        raise ValueError(f"no check {kind!r}; the checks are {', '.join(KINDS)}")
    return importlib.import_module(f"jeweller.checks.{kind}")
