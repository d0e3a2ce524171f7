"""Reading the result files that the stages leave under build/."""

import json
from pathlib import Path


def read_json(path, error, stage):
    """A stage's JSON result; `error` is raised, naming the file, when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} missing (run `abvar {stage}` first)")
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path} is not readable JSON: {problem}") from None


def project_path(path):
    """A path relative to the project's root when it lies inside it, so that records do not name the checkout."""
    path = Path(path)
    if path.resolve().is_relative_to(Path.cwd().resolve()):
        return path.resolve().relative_to(Path.cwd().resolve())
    return path
