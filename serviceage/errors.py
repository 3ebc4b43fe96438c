class ServiceageError(Exception):
    """An input that cannot be read or a run that failed; the command line prints it as one line."""
