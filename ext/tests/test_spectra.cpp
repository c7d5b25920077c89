#include <complex>

#include "check.hpp"

using strandnum::Reduced;

namespace {

Reduced model(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c)
{
    Reduced reduced;
    reduced.G = g;
    reduced.C = c;
    reduced.B = Eigen::MatrixXd::Ones(g.rows(), 1);
    return reduced;
}

Eigen::MatrixXd diagonal(double a, double b)
{
    return Eigen::Vector2d(a, b).asDiagonal();
}

int right_half(const std::vector<std::complex<double>>& poles)
{
    int count = 0;
    for (auto pole : poles)
        count += pole.real() > 0;
    return count;
}

}

int main()
{
    Eigen::MatrixXd unit = Eigen::MatrixXd::Identity(2, 2);

    // C~ = diag(4, -1), in both orders: min_eig = -1/4
    check::near("min_eig diag(4, -1)", strandnum::min_eig(model(unit, diagonal(4, -1))), -0.25, 1e-12);
    check::near("min_eig diag(-1, 4)", strandnum::min_eig(model(unit, diagonal(-1, 4))), -0.25, 1e-12);

    // C~ = [1 2; 2 1] has eigenvalues 3 and -1: min_eig = -1/3
    Eigen::MatrixXd mixed(2, 2);
    mixed << 1, 2, 2, 1;
    check::near("min_eig [1 2; 2 1]", strandnum::min_eig(model(unit, mixed)), -1.0 / 3, 1e-12);

    // a nonnegative C~ with one empty direction: min_eig = 0
    check::near("min_eig diag(2, 0)", strandnum::min_eig(model(unit, diagonal(2, 0))), 0, 0, 1e-15);

    // G~ = diag(2, -1), C~ = I: poles -2 and +1 per ps, in both orders
    for (auto g : {diagonal(2, -1), diagonal(-1, 2)}) {
        auto found = strandnum::poles(model(g, unit));
        check::truth("poles of G~ = diag(2, -1): two", found.size() == 2);
        check::truth("poles of G~ = diag(2, -1): one in the right half-plane", right_half(found) == 1);
        if (found.size() == 2) {
            check::near("slowest pole", found[0].real(), 1.0, 1e-12);
            check::near("fastest pole", found[1].real(), -2.0, 1e-12);
        }
    }

    // G~ = I, C~ = [1 2; 2 1]: s = -1 / eig(C~), so -1/3 and +1
    auto found = strandnum::poles(model(unit, mixed));
    check::truth("poles of C~ = [1 2; 2 1]: one in the right half-plane", right_half(found) == 1);
    if (found.size() == 2) {
        check::near("pole -1/3", found[0].real(), -1.0 / 3, 1e-12);
        check::near("pole +1", found[1].real(), 1.0, 1e-12);
    }

    // A lossless pair: G~ = [0 1; -1 0], C~ = I gives s = +-j, on the axis.
    Eigen::MatrixXd turn(2, 2);
    turn << 0, 1, -1, 0;
    found = strandnum::poles(model(turn, unit));
    check::truth("lossless pair: two poles", found.size() == 2);
    if (found.size() == 2) {
        check::near("lossless pair: real part", found[0].real(), 0, 0, 1e-12);
        check::near("lossless pair: imaginary part", std::abs(found[0].imag()), 1, 1e-12);
    }

    // G~ = [1 1; 1 1] is singular, C~ = I: det(G~ + sI) = s (s + 2), poles 0 and -2, the first
    // exactly at the origin
    Eigen::MatrixXd ones = Eigen::MatrixXd::Ones(2, 2);
    found = strandnum::poles(model(ones, unit));
    check::truth("singular G~: two poles", found.size() == 2);
    if (found.size() == 2) {
        check::truth("singular G~: pole at the origin", found[0] == 0.0);
        check::near("singular G~: pole -2", found[1].real(), -2, 1e-12);
    }

    // a direction without capacitance has an infinite eigenvalue, which is no pole
    found = strandnum::poles(model(diagonal(2, 3), diagonal(4, 0)));
    check::truth("infinite eigenvalue dropped", found.size() == 1);
    if (found.size() == 1)
        check::near("the finite pole", found[0].real(), -0.5, 1e-12);

    check::refused("nonsymmetric C~", "reduced", "not symmetric", [&] {
        Eigen::MatrixXd skew(2, 2);
        skew << 1, 2, 0, 1;
        strandnum::min_eig(model(unit, skew));
    });
    check::refused("zero C~", "reduced", "no capacitance",
                   [&] { strandnum::poles(model(unit, Eigen::MatrixXd::Zero(2, 2))); });
    check::refused("singular pencil", "reduced", "pencil (G~, C~) is singular",
                   [&] { strandnum::poles(model(diagonal(1, 0), diagonal(1, 0))); });
    check::refused("wrong size", "reduced", "C~ is not the size", [&] {
        Reduced bad = model(unit, unit);
        bad.C = Eigen::MatrixXd::Identity(3, 3);
        strandnum::min_eig(bad);
    });

    return check::summary("spectra");
}
