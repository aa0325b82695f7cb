"""Result files of the study jobs"""

import json

from char.waves import WaveError


def done(folder):
    return (folder / "result.json").is_file()


def save(folder, result):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def load(folder, command):
    """The result of one job, refusing a missing one with the command that writes it."""
    path = folder / "result.json"
    if not path.is_file():
        raise WaveError(f"{path} is missing; run {command}")
    return json.loads(path.read_text())
