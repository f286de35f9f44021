import tomllib


def names(config):
    """The corner names of a signoff configuration or limits file, in its order."""
    with open(config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]
