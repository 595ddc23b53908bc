import pytest

from edevo.cli import run


@pytest.fixture
def run_post(capsys):
    """Run a post script's main on a folder: (exit code, figures by name, stderr)."""
    def call(module, folder):
        with pytest.raises(SystemExit) as stop:
            run(module.main, [str(folder)])
        out = capsys.readouterr()
        figures = {}
        for line in out.out.splitlines():
            name, _, value = line.partition(" = ")
            if value:
                figures[name] = float(value)
        return stop.value.code, figures, out.err
    return call
