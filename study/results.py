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


class Store:
    """The jobs of one study, a folder each under root, and the command that runs them."""

    def __init__(self, root, command):
        self.root = root
        self.command = command

    def folder(self, name):
        return self.root / name

    def done(self, name):
        return done(self.folder(name))

    def save(self, name, result):
        return save(self.folder(name), result)

    def load(self, name):
        return load(self.folder(name), self.command)
