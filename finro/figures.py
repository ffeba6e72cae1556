# ----------------------------------------------------------------------------
# figures.py: prints figures as signoff reads them
# ----------------------------------------------------------------------------

def emit(compute, errors):
    """Print the figures that compute() returns; on one of errors print 'Error: ...' and return 1."""
    try:
        values = compute()
    except errors as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
