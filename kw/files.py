import os


class Staged:
    """with Staged() as st: write to st.add(path) ... Every file goes to a temporary name and is
    moved into place only when the whole block has succeeded; on an error the temporaries are
    removed, so nothing already built is lost."""

    def __init__(self):
        self.items = []

    def add(self, path, suffix=".part"):
        root, ext = os.path.splitext(path)
        tmp = f"{path}{suffix}{ext}"  # keeps the ending, for writers that choose a format by it
        self.items.append((tmp, path))
        return tmp

    def __enter__(self):
        return self

    def __exit__(self, exc_type, exc, tb):
        if exc_type is not None:
            for tmp, _ in self.items:
                if os.path.exists(tmp):
                    os.remove(tmp)
            return False
        for tmp, path in self.items:
            os.replace(tmp, path)
        return False

    @property
    def paths(self):
        return [p for _, p in self.items]


def write_texts(texts):
    """Writes {path: text}, all or nothing, making folders as needed; returns the paths."""
    with Staged() as st:
        for path, text in texts.items():
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
            with open(st.add(path), "w", encoding="utf-8") as f:
                f.write(text)
    return st.paths


def folder_problem(folder, what="output folder"):
    """Why the folder cannot be written, or None.

    os.access and the mode, not a trial write, so that nothing is left behind in a folder that is
    refused. root passes os.access on a folder without write bits, so a folder without any write
    bit counts as read-only for root too."""
    path = os.path.abspath(folder)
    if os.path.exists(path):
        if not os.path.isdir(path):
            return f"{what} {folder} is a file, not a folder"
        if read_only(path):
            return f"{what} {folder} is read-only"
        return None
    parent = os.path.dirname(path)
    while not os.path.exists(parent):
        parent = os.path.dirname(parent)
    if not os.path.isdir(parent):
        return f"{what} {folder} cannot be made, because {parent} is a file"
    if read_only(parent):
        return f"{what} {folder} cannot be made, because {parent} is read-only"
    return None


def read_only(folder):
    return not os.access(folder, os.W_OK | os.X_OK) or not os.stat(folder).st_mode & 0o222
