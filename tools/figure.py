"""The ends that the datasheet's plot generators share: their arguments and the saved PNG."""
import os
import sys

RUN = "build/signoff/biquad/spec"


def arguments(default_png):
    """The run folder and the output PNG from the command line, or their defaults."""
    args = sys.argv[1:]
    return (args[0] if args else RUN), (args[1] if len(args) > 1 else default_png)


def save(fig, output):
    """Lays the figure out and writes it to output, making its folder."""
    fig.tight_layout()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    fig.savefig(output)
