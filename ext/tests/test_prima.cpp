#include <cmath>
#include <complex>
#include <random>

#include "check.hpp"

using strandnum::Network;
using strandnum::Reduced;

namespace {

// The hand net: port 0 with C0 = 1 fF, R = 2 kOhm to node 1 with C1 = 3 fF.
//   Y(s) = s C0 + s C1 / (1 + s R C1)
//   y0 = 0, y1 = C0 + C1 = 4 fF, yk = (-R)^(k-1) C1^k for k >= 2:
//   y2 = -18 fF ps, y3 = 108 fF ps^2, y4 = -648 fF ps^3, y5 = 3888 fF ps^4.
// Its MNA system has three unknowns, the two node voltages and the port current, and one
// finite pole, s = -1 / (R C1) = -1/6 per ps.
const std::vector<double> hand = {0, 4, -18, 108, -648, 3888};

Network two_node()
{
    Network net;
    net.name = "two";
    net.nodes = 2;
    net.resistors = {{0, 1, 2.0}};
    net.capacitors = {{0, 1.0}, {1, 3.0}};
    net.ports = {0};
    return net;
}

// Three ports around a centre node through 1, 2 and 4 kOhm (g = 1, 0.5, 0.25 mS, sum 1.75).
// The DC admittance is Y0 = diag(g) - g g^T / 1.75:
//   [ 3/7  -2/7  -1/7 ]
//   [-2/7  5/14 -1/14 ]
//   [-1/7 -1/14  3/14 ]
Network star()
{
    Network net;
    net.name = "star";
    net.nodes = 4;
    net.resistors = {{0, 3, 1.0}, {1, 3, 2.0}, {2, 3, 4.0}};
    net.capacitors = {{0, 0.5}, {1, 0.5}, {2, 0.5}, {3, 2.0}};
    net.ports = {0, 1, 2};
    return net;
}

// A mesh of resistors over the given decades, half again as many as nodes, and capacitors from
// 1e-4 to 1 fF. The raw output of mt19937 is fixed by the standard, so the net is the same on
// every machine.
Network mesh(unsigned seed, int nodes, int ports, double least_kohm, double most_kohm, bool shunts)
{
    std::mt19937 random(seed);
    auto uniform = [&] { return static_cast<double>(random()) / 4294967296.0; };
    auto spread = [&](double low, double high) { return low * std::pow(high / low, uniform()); };

    Network net;
    net.name = "mesh " + std::to_string(seed);
    net.nodes = nodes;
    for (int node = 1; node < nodes; ++node)
        net.resistors.push_back({static_cast<int>(uniform() * node), node, spread(least_kohm, most_kohm)});
    while (static_cast<int>(net.resistors.size()) < nodes * 3 / 2) {
        int a = static_cast<int>(uniform() * nodes);
        int b = static_cast<int>(uniform() * nodes);
        if (a != b)
            net.resistors.push_back({a, b, spread(least_kohm, most_kohm)});
    }
    for (int node = 0; node < nodes; ++node)
        net.capacitors.push_back({node, spread(1e-4, 1)});
    if (shunts)
        net.shunts = {{1, 0.2}};
    for (int k = 0; k < ports; ++k)
        net.ports.push_back((7 * k + 3) % nodes);
    return net;
}

void passive(const std::string& what, const Reduced& model)
{
    check::truth(what + ": C~ nonnegative", strandnum::min_eig(model) >= -1e-12);
    for (std::complex<double> pole : strandnum::poles(model))
        check::truth(what + ": pole in the left half-plane", pole.real() <= 0);
}

}

int main()
{
    Network net = two_node();
    std::vector<double> full = strandnum::mna_moments(net, 5);
    for (int k = 0; k <= 5; ++k)
        check::near("full y" + std::to_string(k), full[k], hand[k], 1e-9, 1e-12);

    // q = 1 keeps the DC solution alone, where no current flows: G~ = 0 and B~ = 0, so
    // Y~ = 0 and only y0 is matched, seen through the admittance at DC.
    Reduced one = strandnum::prima(net, 1);
    check::truth("q = 1: one column", one.G.rows() == 1 && !one.clamped);
    check::near("q = 1: Y~(0)", strandnum::admittance(one, {0.0})[0](0, 0).real(), 0.0, 0, 1e-12);
    check::refused("q = 1: singular G~", "reduced", "G~ is singular",
                   [&] { strandnum::reduced_moments(one, 2); });

    // q = 2 and q = 3 match their first q moments, and q = 3 is the whole system
    for (int q : {2, 3}) {
        Reduced model = strandnum::prima(net, q);
        std::string what = "q = " + std::to_string(q);
        check::truth(what + ": sizes", model.G.rows() == q && model.C.rows() == q && model.B.rows() == q &&
                                           model.B.cols() == 1 && !model.clamped);
        std::vector<double> y = strandnum::reduced_moments(model, 5);
        int matched = q == 3 ? 6 : q;
        for (int k = 0; k < matched; ++k)
            check::near(what + ": y" + std::to_string(k), y[k], hand[k], 1e-9, 1e-12);
        passive(what, model);
    }
    Reduced whole = strandnum::prima(net, 3);
    auto found = strandnum::poles(whole);
    check::truth("q = 3: one finite pole", found.size() == 1);
    if (!found.empty()) {
        check::near("q = 3: pole", found[0].real(), -1.0 / 6.0, 1e-9);
        check::near("q = 3: pole imaginary part", found[0].imag(), 0.0, 0, 1e-12);
    }

    // at 1 GHz, Y(jw) = jw C0 + jw C1 / (1 + jw R C1) with w = 2 pi 1e-3 per ps
    std::complex<double> s(0, 2 * 3.14159265358979323846e-3);
    std::complex<double> want = s * 1.0 + s * 3.0 / (1.0 + s * 6.0);
    std::complex<double> got = strandnum::admittance(whole, {1.0})[0](0, 0);
    check::near("q = 3: Re Y(1 GHz)", got.real(), want.real(), 1e-9);
    check::near("q = 3: Im Y(1 GHz)", got.imag(), want.imag(), 1e-9);

    // more columns than unknowns
    Reduced clamped = strandnum::prima(net, 5);
    check::truth("q = 5: clamped to 3", clamped.G.rows() == 3 && clamped.clamped);
    std::vector<double> y = strandnum::reduced_moments(clamped, 5);
    for (int k = 0; k <= 5; ++k)
        check::near("q = 5: y" + std::to_string(k), y[k], hand[k], 1e-9, 1e-12);

    // With no capacitance at the port, the Krylov space has only two directions.
    // Y(s) = s C1 / (1 + s R C1): y1 = 3, y2 = -18, y3 = 108.
    Network far = two_node();
    far.capacitors = {{1, 3.0}};
    Reduced exhausted = strandnum::prima(far, 3);
    check::truth("exhausted: two columns, clamped", exhausted.G.rows() == 2 && exhausted.clamped);
    y = strandnum::reduced_moments(exhausted, 3);
    check::near("exhausted: y1", y[1], 3.0, 1e-9);
    check::near("exhausted: y2", y[2], -18.0, 1e-9);
    check::near("exhausted: y3", y[3], 108.0, 1e-9);

    // three ports at k = 1 keep the DC admittance, though G~ is singular there
    const double y0[3][3] = {{3.0 / 7, -2.0 / 7, -1.0 / 7},
                             {-2.0 / 7, 5.0 / 14, -1.0 / 14},
                             {-1.0 / 7, -1.0 / 14, 3.0 / 14}};
    Reduced first = strandnum::prima(star(), 3);
    Eigen::MatrixXcd dc = strandnum::admittance(first, {0.0})[0];
    Eigen::MatrixXcd dc_full = strandnum::admittance(star(), {0.0})[0];
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j) {
            std::string entry = "(" + std::to_string(i) + ", " + std::to_string(j) + ")";
            check::near("star k = 1: Y0" + entry, dc(i, j).real(), y0[i][j], 1e-9);
            check::near("star full: Y0" + entry, dc_full(i, j).real(), y0[i][j], 1e-9);
        }
    }

    // k = 2 matches two block moments. At the first port, with the other two held at 0 V,
    // Y(s) = s C0 + 1 / (R1 + 1 / (g2 + g3 + s Cc)) with R1 = 1 kOhm, g2 + g3 = 0.75 mS and
    // Cc = 2 fF: y0 = 0.75 / 1.75 = 3/7 mS, y1 = C0 + Cc / 1.75^2 = 0.5 + 32/49 = 113/98 fF.
    Reduced second = strandnum::prima(star(), 6);
    check::truth("star k = 2: six columns", second.G.rows() == 6 && !second.clamped);
    std::vector<double> reduced = strandnum::reduced_moments(second, 1);
    std::vector<double> whole_star = strandnum::mna_moments(star(), 1);
    check::near("star k = 2: y0", reduced[0], whole_star[0], 1e-9);
    check::near("star k = 2: y1", reduced[1], whole_star[1], 1e-9);
    check::near("star k = 2: y0 by hand", reduced[0], 3.0 / 7, 1e-9);
    check::near("star k = 2: y1 by hand", reduced[1], 113.0 / 98, 1e-9);
    passive("star k = 2", second);

    // Meshes with and without a path to a rail: k block moments at the first port for q = k p,
    // a passive model each time, and at k = 1 the DC admittance of every port pair. With no
    // shunt, k = 1 leaves G~ singular, with its slowest pole exactly at the origin.
    for (const Network& meshed : {mesh(7, 40, 4, 0.01, 10, false), mesh(7, 40, 4, 0.01, 10, true),
                                  mesh(9, 60, 13, 1e-4, 1e3, false), mesh(9, 60, 13, 1e-4, 1e3, true)}) {
        bool shunts = !meshed.shunts.empty();
        int p = static_cast<int>(meshed.ports.size());
        std::vector<double> whole = strandnum::mna_moments(meshed, 3);
        for (int k = 1; k <= 4; ++k) {
            Reduced model = strandnum::prima(meshed, k * p);
            std::string what = meshed.name + (shunts ? " with shunt" : "") + ", k = " + std::to_string(k);
            passive(what, model);
            if (k == 1 && !shunts) {
                auto found = strandnum::poles(model);
                check::truth(what + ": a pole at the origin", !found.empty() && found.front() == 0.0);
                check::refused(what + ": singular G~", "reduced", "G~ is singular",
                               [&] { strandnum::reduced_moments(model, 0); });
                continue;
            }
            std::vector<double> y = strandnum::reduced_moments(model, k - 1);
            for (int j = 0; j < k; ++j)
                check::near(what + ": y" + std::to_string(j), y[j], whole[j], 1e-8);
        }
        Eigen::MatrixXcd dc = strandnum::admittance(strandnum::prima(meshed, p), {0.0})[0];
        Eigen::MatrixXcd dc_full = strandnum::admittance(meshed, {0.0})[0];
        check::near(meshed.name + ", k = 1: DC admittance", (dc - dc_full).norm(), 0, 0, 1e-9 * dc_full.norm());
    }

    // Thirteen ports, where rounding leaves infinite eigenvalues of the reduced pencil finite,
    // far out and nearly imaginary, some in the right half-plane. The full net has one real
    // pole for each node that is not a port.
    Network many = mesh(171, 60, 13, 1e-3, 100, false);
    auto full_poles = strandnum::poles(strandnum::prima(many, 1000));
    check::truth("13 ports: 47 poles", full_poles.size() == 47);
    for (std::complex<double> pole : full_poles)
        check::truth("13 ports: real poles", pole.imag() == 0 && pole.real() < 0);
    for (int k = 2; k <= 3; ++k) {
        for (std::complex<double> pole : strandnum::poles(strandnum::prima(many, 13 * k)))
            check::truth("13 ports: pole in the left half-plane", pole.real() <= 0);
    }

    check::refused("q = 0", "two", "below 1", [&] { strandnum::prima(net, 0); });
    Network bare = two_node();
    bare.capacitors.clear();
    check::refused("no capacitance", "two", "no capacitance", [&] { strandnum::prima(bare, 2); });

    return check::summary("prima");
}
