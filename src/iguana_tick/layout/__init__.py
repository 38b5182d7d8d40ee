class KitError(Exception):
    pass
