import pytest

from enkamp.post.common import main


@pytest.fixture
def failed_post(monkeypatch, capsys):
    """Runs a post script's main on a folder, expects exit 1 and returns what it printed."""
    def run(measure, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        with pytest.raises(SystemExit) as stop:
            main(measure)
        assert stop.value.code == 1
        return capsys.readouterr()
    return run
