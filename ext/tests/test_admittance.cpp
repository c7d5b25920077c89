#include <complex>

#include "check.hpp"

using strandnum::Network;

int main()
{
    // One wire from the port: C0 = 1 fF, R = 2 kOhm, C1 = 3 fF, and a channel of 0.5 mS to the
    // rail at the far end. Y(jw) = jw C0 + 1 / (R + 1 / (g + jw C1)), w = 2 pi f 1e-3 per ps.
    Network net;
    net.name = "wire";
    net.nodes = 2;
    net.resistors = {{0, 1, 2.0}};
    net.shunts = {{1, 0.5}};
    net.capacitors = {{0, 1.0}, {1, 3.0}};
    net.ports = {0};

    std::vector<double> ghz = {0.0, 0.5, 1.0, 20.0};
    auto got = strandnum::admittance(net, ghz);
    check::truth("one matrix a frequency", got.size() == ghz.size());
    for (std::size_t k = 0; k < ghz.size() && k < got.size(); ++k) {
        std::complex<double> s(0, 2 * 3.14159265358979323846 * ghz[k] * 1e-3);
        std::complex<double> want = s * 1.0 + 1.0 / (2.0 + 1.0 / (0.5 + s * 3.0));
        std::string at = std::to_string(ghz[k]) + " GHz";
        check::truth("1 x 1 at " + at, got[k].rows() == 1 && got[k].cols() == 1);
        check::near("Re Y at " + at, got[k](0, 0).real(), want.real(), 1e-12);
        check::near("Im Y at " + at, got[k](0, 0).imag(), want.imag(), 1e-12, 1e-15);
    }

    // DC: 1 / (R + 1/g) = 1 / 4 mS
    check::near("Y(0)", got[0](0, 0).real(), 0.25, 1e-12);

    // the reduced model at full size agrees with the net
    strandnum::Reduced whole = strandnum::prima(net, 3);
    auto reduced = strandnum::admittance(whole, ghz);
    for (std::size_t k = 0; k < ghz.size(); ++k) {
        check::near("reduced Re Y", reduced[k](0, 0).real(), got[k](0, 0).real(), 1e-9);
        check::near("reduced Im Y", reduced[k](0, 0).imag(), got[k](0, 0).imag(), 1e-9, 1e-15);
    }

    // two ports: Y is 2 x 2 and symmetric
    net.ports = {0, 1};
    auto pair = strandnum::admittance(net, {3.0});
    check::truth("2 x 2", pair[0].rows() == 2 && pair[0].cols() == 2);
    check::near("reciprocal", std::abs(pair[0](0, 1) - pair[0](1, 0)), 0, 0, 1e-15);
    check::near("Y12 = -1/R", pair[0](0, 1).real(), -0.5, 1e-12);

    check::refused("infinite frequency", "wire", "frequency",
                   [&] { strandnum::admittance(net, {1.0 / 0.0}); });

    return check::summary("admittance");
}
