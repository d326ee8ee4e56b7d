# Upset study errors


class UpsetError(Exception):
    """An input that the upset study cannot use; the study stops."""
