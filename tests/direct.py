"""Direct ngspice runs for the hand checks, kept apart from the product's runner."""

import shutil
import subprocess

from abvar import kit, spice


def run_deck(folder, deck):
    folder.mkdir(parents=True)
    (folder / "hand.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=kit.spice_env(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert not spice.scan_errors(result.stdout), result.stdout
    return result.stdout
