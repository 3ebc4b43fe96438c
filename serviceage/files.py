from pathlib import Path


def write_if_changed(path, text):
    """Write text unless the file already holds it, so its time stamp moves only on a change."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path
