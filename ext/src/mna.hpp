#pragma once

#include <cmath>
#include <string>

#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include "strandnum.hpp"

namespace strandnum {

inline const std::string reduced_name = "reduced";

// w in 1/ps of a frequency in GHz
inline double radians_per_ps(double ghz) { return 2.0 * 3.14159265358979323846 * ghz * 1e-3; }

// indices, values, ports and capacitance
void check(const Network& net);

// every node reaches a port or a shunt through resistors
void check_dc_paths(const Network& net);

// sizes, finite entries and capacitance
void check(const Reduced& model);

// Modified nodal analysis with a voltage source at each port: unknowns are the node voltages
// and then the port currents, (G + sC) x = B u and i = B^T x.
struct Mna {
    Eigen::SparseMatrix<double> G;
    Eigen::SparseMatrix<double> C;
    Eigen::MatrixXd B;
};

Mna assemble(const Network& net);

// sparse LU of G, refused by the net's name when singular
class Factor {
public:
    Factor(const std::string& name, const Eigen::SparseMatrix<double>& g);
    Eigen::MatrixXd solve(const Eigen::MatrixXd& rhs) const { return lu_.solve(rhs); }

private:
    Eigen::SparseLU<Eigen::SparseMatrix<double>, Eigen::COLAMDOrdering<int>> lu_;
};

template <typename Values>
void require_finite(const std::string& name, const Values& values, const std::string& what)
{
    for (const auto& value : values) {
        if (!std::isfinite(std::abs(value)))
            throw Error(name, what + " is not finite");
    }
}

}
