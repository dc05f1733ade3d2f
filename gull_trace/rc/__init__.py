class NetError(Exception):
    pass
