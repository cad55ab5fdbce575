"""Every device of the error amplifier's OTA that is not a diode stands in err_ac's saturation-margin lists."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ota_devices():
    text = open(os.path.join(ROOT, "blocks", "erramp.spice")).read()
    body = re.search(r"(?ms)^\.subckt erramp_ota .*?^\.ends", text).group(0)
    devices = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and re.match(r"(?i)^xm", fields[0]) and "fet" in line:
            drain, gate = fields[1], fields[2]
            kind = "nfet" if "nfet" in line else "pfet"
            devices[fields[0].lower()] = (kind, drain == gate)
    return devices


def margin_lists():
    text = open(os.path.join(ROOT, "benches", "err_ac.sp")).read()
    lists = re.findall(r"foreach d ([\w ]+)\n.*?msky130_fd_pr__(nfet|pfet)_01v8", text, re.S)
    return {kind: set(names.split()) for names, kind in lists}


def test_every_driven_device_is_in_its_list():
    devices = ota_devices()
    lists = margin_lists()
    assert set(lists) == {"nfet", "pfet"}
    assert len(devices) > 15
    missing = [name for name, (kind, diode) in devices.items() if not diode and name not in lists[kind]]
    assert not missing


def test_lists_name_only_devices_of_their_own_kind():
    devices = ota_devices()
    for kind, names in margin_lists().items():
        assert all(name in devices and devices[name][0] == kind for name in names), (kind, names)
