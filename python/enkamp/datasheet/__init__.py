"""The datasheet, written from the last signoff run: `python -m enkamp.datasheet`."""


class DatasheetError(Exception):
    """An input of the datasheet that is missing, garbled or from a run that did not finish."""
