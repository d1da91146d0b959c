import klayout.db as db

from .inverter import ZtInv

LIBRARY = "zitrim"


class ZitrimLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Sub-threshold cells for SG13G2 at 0.30 V"
        self.layout().register_pcell("ZtInv", ZtInv())
        self.register(LIBRARY)


def library():
    """The registered zitrim library, registering it on first use."""
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else ZitrimLibrary()
