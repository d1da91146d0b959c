import json

DEVICES = {"MN0": {"type": "nmos", "w": 0.9, "l": 0.13, "fingers": 1},
           "MP0": {"type": "pmos", "w": 1.0, "l": 0.13, "fingers": 1}}

BAD_DEVICE_FIELDS = [
    ("fingers", 0, "devices.MN0.fingers is 0, not a positive whole number"),
    ("fingers", 1.0, "devices.MN0.fingers is 1.0, not a positive whole number"),
    ("w", 0, "devices.MN0.w is 0, not a positive length"),
    ("w", float("nan"), "devices.MN0.w is nan, not a positive length"),
    ("l", "0.13", "devices.MN0.l is '0.13', not a positive length"),
    ("type", "pmos", "devices.MN0.type is 'pmos', while zt_inv_1 makes MN0 a nmos"),
]


def with_device_field(device, field, value=None):
    """A copy of DEVICES with one field of one device changed, or removed where value is None."""
    devices = json.loads(json.dumps(DEVICES))
    if value is None:
        del devices[device][field]
    else:
        devices[device][field] = value
    return devices
