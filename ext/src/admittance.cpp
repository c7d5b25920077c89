#include <sstream>

#include <Eigen/SparseLU>

#include "mna.hpp"

namespace strandnum {

namespace {

std::string at(double ghz)
{
    std::ostringstream out;
    out << " at " << ghz << " GHz";
    return out.str();
}

// tolerance of a singular solve
constexpr double consistent = 1e-9;

}

std::vector<Eigen::MatrixXcd> admittance(const Network& net, const std::vector<double>& ghz)
{
    check(net);
    check_dc_paths(net);
    require_finite(net.name, ghz, "a frequency");

    Mna mna = assemble(net);
    Eigen::SparseMatrix<std::complex<double>> g = mna.G.cast<std::complex<double>>();
    Eigen::SparseMatrix<std::complex<double>> c = mna.C.cast<std::complex<double>>();
    Eigen::MatrixXcd b = mna.B.cast<std::complex<double>>();

    std::vector<Eigen::MatrixXcd> result;
    for (double f : ghz) {
        std::complex<double> s(0.0, radians_per_ps(f));
        Eigen::SparseMatrix<std::complex<double>> pencil = g + s * c;
        Eigen::SparseLU<Eigen::SparseMatrix<std::complex<double>>, Eigen::COLAMDOrdering<int>> lu;
        lu.compute(pencil);
        if (lu.info() != Eigen::Success)
            throw Error(net.name, "G + jwC is singular" + at(f));

        Eigen::MatrixXcd x = lu.solve(b);
        result.push_back(b.transpose() * x);
        require_finite(net.name, result.back().reshaped(), "an admittance");
    }
    return result;
}

std::vector<Eigen::MatrixXcd> admittance(const Reduced& model, const std::vector<double>& ghz)
{
    check(model);
    require_finite(reduced_name, ghz, "a frequency");

    Eigen::MatrixXcd b = model.B.cast<std::complex<double>>();
    std::vector<Eigen::MatrixXcd> result;
    for (double f : ghz) {
        std::complex<double> s(0.0, radians_per_ps(f));
        Eigen::MatrixXcd pencil = model.G.cast<std::complex<double>>();
        pencil += s * model.C.cast<std::complex<double>>();
        Eigen::FullPivLU<Eigen::MatrixXcd> lu(pencil);
        Eigen::MatrixXcd x = lu.solve(b);

        // A singular pencil still has an admittance when every port's drive lies in its range
        // and its null space is unseen at the ports. PRIMA at q = p on a net with no shunt
        // gives such a G~, whose null space is the common mode that draws no DC current.
        if (!lu.isInvertible()) {
            Eigen::MatrixXcd null = lu.kernel().colwise().normalized();
            double residual = (pencil * x - b).norm();
            double seen = (b.transpose() * null).norm();
            double scale = pencil.norm() * x.norm() + b.norm();
            if (!(residual <= consistent * scale && seen <= consistent * b.norm()))
                throw Error(reduced_name, "G~ + jwC~ is singular" + at(f));
        }
        result.push_back(b.transpose() * x);
        require_finite(reduced_name, result.back().reshaped(), "an admittance");
    }
    return result;
}

}
