#include <algorithm>
#include <limits>

#include <Eigen/Eigenvalues>

#include "mna.hpp"

namespace strandnum {

namespace {

// least charge of an eigenvector, a share of its squared norm times C~'s largest entry
constexpr double charged = 1e-12;

// a pole within this share of the shift is at the origin
constexpr double origin = 1e-10;

// least reciprocal condition of G~ before a shift
constexpr double conditioned = 1e-12;

// C~ must be symmetric to this share of its largest entry
constexpr double asymmetry = 1e-9;

void check_symmetric(const Reduced& model)
{
    double largest = model.C.cwiseAbs().maxCoeff();
    if ((model.C - model.C.transpose()).cwiseAbs().maxCoeff() > asymmetry * largest)
        throw Error(reduced_name, "C~ is not symmetric");
}

Eigen::FullPivLU<Eigen::MatrixXd> factor_g(const Reduced& model)
{
    Eigen::FullPivLU<Eigen::MatrixXd> lu(model.G);
    if (!lu.isInvertible())
        throw Error(reduced_name, "G~ is singular (rank " + std::to_string(lu.rank()) + " of " +
                                      std::to_string(model.G.rows()) + ")");
    return lu;
}

}

std::vector<double> reduced_moments(const Reduced& model, int order)
{
    check(model);
    if (order < 0)
        throw Error(reduced_name, "the order " + std::to_string(order) + " is negative");
    auto lu = factor_g(model);

    // as for the full net, with b~ the first port's column of B~
    Eigen::VectorXd b = model.B.col(0);
    std::vector<double> y(order + 1);
    Eigen::VectorXd r = lu.solve(b);
    y[0] = b.dot(r);
    for (int k = 1; k <= order; ++k) {
        r = lu.solve(-(model.C * r));
        y[k] = b.dot(r);
    }

    require_finite(reduced_name, y, "a moment");
    return y;
}

std::vector<std::complex<double>> poles(const Reduced& model)
{
    check(model);
    check_symmetric(model);

    // a shift off the poles when G~ itself is singular
    double shift = 0;
    Eigen::FullPivLU<Eigen::MatrixXd> lu(model.G);
    for (int attempt = 0; !lu.isInvertible() || lu.rcond() < conditioned; ++attempt) {
        if (attempt == 3)
            throw Error(reduced_name, "the pencil (G~, C~) is singular");
        double scale = model.G.norm() > 0 ? model.G.norm() / model.C.norm() : 1.0;
        shift = scale * (1 << attempt);
        lu.compute(model.G + shift * model.C);
    }

    // s = shift + 1/mu over the eigenvalues mu of -(G~ + shift C~)^-1 C~
    Eigen::MatrixXd time_constants = lu.solve(model.C);
    time_constants = -time_constants;
    Eigen::EigenSolver<Eigen::MatrixXd> spectrum(time_constants, true);
    if (spectrum.info() != Eigen::Success)
        throw Error(reduced_name, "the eigenvalues of the pencil (G~, C~) did not converge");

    // An eigenvector that holds no charge, x* C~ x = 0, belongs to an infinite eigenvalue and
    // is dropped. The port capacitance that the sources short gives Jordan blocks of two at
    // mu = 0, which rounding splits into a pair far out and nearly imaginary, often in the
    // right half-plane.
    double largest = model.C.cwiseAbs().maxCoeff();
    Eigen::MatrixXd symmetric = 0.5 * (model.G + model.G.transpose());
    std::vector<std::complex<double>> found;
    for (Eigen::Index k = 0; k < model.G.rows(); ++k) {
        std::complex<double> mu = spectrum.eigenvalues()(k);
        Eigen::VectorXcd x = spectrum.eigenvectors().col(k);
        double charge = (x.adjoint() * model.C * x)(0, 0).real();
        if (mu == 0.0 || std::abs(charge) <= charged * largest * x.squaredNorm())
            continue;

        // Every eigenpair has Re s = -x* S x / x* C~ x, S the symmetric part of G~. Taking the
        // real part so keeps the sign that S and C~ give it, where the eigenvalue's own error
        // could exceed it.
        std::complex<double> pole = shift + 1.0 / mu;
        pole.real(-(x.adjoint() * symmetric * x)(0, 0).real() / charge);

        // A singular G~ puts a pole at the origin, which is kept there exactly.
        if (shift > 0 && std::abs(pole) <= origin * shift)
            pole = 0;
        found.push_back(pole);
    }
    std::sort(found.begin(), found.end(), [](auto a, auto b) {
        if (std::abs(a) != std::abs(b))
            return std::abs(a) < std::abs(b);
        return a.imag() < b.imag();
    });

    require_finite(reduced_name, found, "a pole");
    return found;
}

double min_eig(const Reduced& model)
{
    check(model);
    check_symmetric(model);

    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> eigen(model.C, Eigen::EigenvaluesOnly);
    if (eigen.info() != Eigen::Success)
        throw Error(reduced_name, "the eigenvalues of C~ did not converge");
    const Eigen::VectorXd& values = eigen.eigenvalues();
    double ratio = values.minCoeff() / values.cwiseAbs().maxCoeff();

    // The solver resolves an eigenvalue only to a few q eps of the largest, so a least
    // eigenvalue within that of zero is reported as zero, whatever its sign.
    double resolution = 4 * std::numeric_limits<double>::epsilon() * static_cast<double>(values.size());
    if (std::abs(ratio) <= resolution)
        ratio = 0;

    if (!std::isfinite(ratio))
        throw Error(reduced_name, "the eigenvalue ratio of C~ is not finite");
    return ratio;
}

}
