import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit

EXPORT_SCRIPT = Path(__file__).parent / "klayout" / "export_devices.py"


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """One size of one SG13_dev PCell, exported as a flat cell of its own name.

    Parameters keep the PCell's own types: counts such as Nx as numbers, lengths as strings such as '0.9u'.
    """

    pcell: str
    params: tuple = ()

    @classmethod
    def of(cls, pcell, **params):
        return cls(pcell, tuple(sorted(params.items())))

    @property
    def name(self):
        words = [f"{key}{value}" for key, value in self.params]
        return re.sub(r"[^A-Za-z0-9_]", "p", "_".join(["dev", self.pcell, *words]))

    def gds(self, folder):
        return Path(folder) / f"{self.name}.gds"


def export(devices, folder, kit=None):
    """Export every device in one klayout run; returns {device: gds path}."""
    kit = kit or Kit()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    devices = sorted(set(devices), key=lambda device: device.name)
    spec = {"folder": str(folder), "devices": [
        {"name": device.name, "pcell": device.pcell, "params": dict(device.params)}
        for device in devices]}
    spec_file = folder / "devices.json"
    spec_file.write_text(json.dumps(spec, indent=1) + "\n")

    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout))
    done = subprocess.run(["klayout", "-zz", "-rd", f"spec={spec_file}", "-r", str(EXPORT_SCRIPT)],
                          capture_output=True, text=True, env=environment)
    (folder / "export.log").write_text(done.stdout + done.stderr)
    missing = [device.name for device in devices if not device.gds(folder).is_file()]
    if done.returncode or missing:
        raise DeviceError(f"klayout export failed ({done.returncode}); missing {', '.join(missing) or 'nothing'}; "
                          f"see {folder / 'export.log'}")
    return {device: device.gds(folder) for device in devices}
