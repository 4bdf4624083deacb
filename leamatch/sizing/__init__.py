"""Hand sizing of the OTA from gm/Id tables of the kit's 3.3 V devices."""


class SizingError(ValueError):
    pass
