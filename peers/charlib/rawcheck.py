import argparse
import sys

import PySpice
from PySpice.Spice.NgSpice.RawFile import RawFile


def main():
    parser = argparse.ArgumentParser(
        description='Hand recorded ngspice output, the files joined in order, to the RawFile reader '
                    'of the PySpice that Python imports, and print what it read.')
    parser.add_argument('--points', type=int, default=None,
                        help='the point count that server mode prints on stderr')
    parser.add_argument('files', nargs='+')
    args = parser.parse_args()

    output = b''.join(open(path, 'rb').read() for path in args.files)
    print(f'reader {PySpice.__file__}')
    try:
        raw = RawFile(output, args.points)
    except Exception as error:
        print(f'failed: {type(error).__name__}: {error}')
        return 1
    print(f'plot {raw.plot_name}')
    print(f'points {raw.number_of_points}')
    print('variables ' + ' '.join(raw.variables))
    print('last ' + ' '.join(f'{name}={variable.data[-1]:.6e}' for name, variable in raw.variables.items()))
    measurements = getattr(raw, 'measurements', {})
    print(' '.join(['measurements'] + [f'{name}={value:.6e}' for name, value in sorted(measurements.items())]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
