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
