import sys

from layout import comparator, integrator

if __name__ == "__main__":
    status = 0
    for block in (integrator, comparator):
        status |= block.main(sys.argv[1:])
    sys.exit(status)
