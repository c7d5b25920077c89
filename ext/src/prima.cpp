#include <cmath>
#include <deque>

#include "mna.hpp"

namespace strandnum {

namespace {

// A candidate whose norm falls below this share of its norm before the Gram-Schmidt passes
// lies in the span already built, and is dropped.
constexpr double deflation = 1e-10;

}

Reduced prima(const Network& net, int columns)
{
    check(net);
    check_dc_paths(net);
    if (columns < 1)
        throw Error(net.name, "the order q = " + std::to_string(columns) + " is below 1");

    Mna mna = assemble(net);
    Eigen::Index size = mna.G.rows();
    Factor lu(net.name, mna.G);

    // block Arnoldi on A = -G^-1 C from R = G^-1 B
    Eigen::Index wanted = std::min<Eigen::Index>(columns, size);
    Eigen::MatrixXd X(size, wanted);
    Eigen::Index built = 0;
    std::deque<Eigen::VectorXd> candidates;
    Eigen::MatrixXd R = lu.solve(mna.B);

    // Without a shunt, the common mode z (every node at 1 V, no port current) is R 1. It takes
    // the place of R's last column as the first candidate, so that X holds it exactly.
    bool floating = net.shunts.empty();
    if (floating) {
        Eigen::VectorXd common = Eigen::VectorXd::Zero(size);
        common.head(net.nodes).setOnes();
        candidates.push_back(common);
    }
    for (Eigen::Index k = 0; k < R.cols() - (floating ? 1 : 0); ++k)
        candidates.push_back(R.col(k));

    while (built < wanted && !candidates.empty()) {
        Eigen::VectorXd v = std::move(candidates.front());
        candidates.pop_front();
        double before = v.norm();
        if (!std::isfinite(before))
            throw Error(net.name, "a Krylov vector is not finite");

        // modified Gram-Schmidt, twice
        for (int pass = 0; pass < 2; ++pass) {
            for (Eigen::Index k = 0; k < built; ++k)
                v -= X.col(k).dot(v) * X.col(k);
        }
        double after = v.norm();
        if (!(after > deflation * before))
            continue;

        X.col(built) = v / after;
        candidates.push_back(lu.solve(-(mna.C * X.col(built))));
        ++built;
    }

    // congruence
    auto basis = X.leftCols(built);
    Reduced model;
    model.G = basis.transpose() * (mna.G * basis);
    model.C = basis.transpose() * (mna.C * basis);
    model.B = basis.transpose() * mna.B;
    model.clamped = built < columns;

    // The congruence keeps C~ symmetric only to rounding, and min_eig needs it exact.
    model.C = (0.5 * (model.C + model.C.transpose())).eval();

    // G~'s first row and column, those of z, follow from G z = B 1 and z^T G = -(B 1)^T, since
    // no branch current flows in the common mode. Setting them so keeps the pole at the origin
    // that G~ has at q = p, where B~ 1 = 0, exactly there. The products above leave it a
    // rounding error of G's largest conductance away, in either half-plane.
    if (floating && built > 0) {
        Eigen::VectorXd a = model.B.rowwise().sum() / std::sqrt(static_cast<double>(net.nodes));
        model.G.col(0) = a;
        model.G.row(0) = -a.transpose();
        model.G(0, 0) = 0;
    }

    require_finite(net.name, model.G.reshaped(), "an entry of G~");
    require_finite(net.name, model.C.reshaped(), "an entry of C~");
    require_finite(net.name, model.B.reshaped(), "an entry of B~");
    return model;
}

}
