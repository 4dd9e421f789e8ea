class StrakelError(Exception):
    pass
