use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn abs(self) -> f64 {
        self.norm_sqr().sqrt()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let scale = other.norm_sqr();
        Complex::new((self.re * other.re + self.im * other.im) / scale, (self.im * other.re - self.re * other.im) / scale)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl AddAssign for Complex {
    fn add_assign(&mut self, other: Complex) {
        *self = *self + other;
    }
}

impl SubAssign for Complex {
    fn sub_assign(&mut self, other: Complex) {
        *self = *self - other;
    }
}

/// Solves a x = b by Gaussian elimination with partial pivoting. `a` is n by n, row major.
pub fn solve(mut a: Vec<Complex>, mut b: Vec<Complex>) -> Result<Vec<Complex>, String> {
    let n = b.len();
    if a.len() != n * n {
        return Err(format!("a {}-entry matrix for {n} unknowns", a.len()));
    }
    for column in 0..n {
        let pivot = (column..n).max_by(|&i, &j| a[i * n + column].abs().total_cmp(&a[j * n + column].abs())).expect("a column has rows");
        if a[pivot * n + column].abs() == 0.0 {
            return Err(format!("singular matrix at unknown {column}"));
        }
        if pivot != column {
            for k in 0..n {
                a.swap(pivot * n + k, column * n + k);
            }
            b.swap(pivot, column);
        }
        let head = a[column * n + column];
        for row in column + 1..n {
            let factor = a[row * n + column] / head;
            if factor == Complex::ZERO {
                continue;
            }
            for k in column..n {
                let value = a[column * n + k];
                a[row * n + k] -= factor * value;
            }
            let value = b[column];
            b[row] -= factor * value;
        }
    }
    let mut x = vec![Complex::ZERO; n];
    for row in (0..n).rev() {
        let mut sum = b[row];
        for k in row + 1..n {
            sum -= a[row * n + k] * x[k];
        }
        x[row] = sum / a[row * n + row];
    }
    Ok(x)
}

// SPARSE SOLUTION

/// The elimination order and fill of a sparse matrix's pattern, by least degree first, for
/// solving matrices of that pattern at many frequencies without pivoting.
#[derive(Debug, Clone, PartialEq)]
pub struct Pattern {
    size: usize,
    position: Vec<usize>,      // each unknown's place in the elimination order
    neighbours: Vec<Vec<usize>>, // for each place, the later places that it meets
}

/// A matrix of a pattern, factored in place as L and U in the pattern's order.
pub struct Factored<'a> {
    pattern: &'a Pattern,
    lu: Vec<Complex>,
}

impl Pattern {
    /// The pattern of the entries (row, column) of an n by n matrix, taken as symmetric; the
    /// diagonal is always in it.
    pub fn new(size: usize, entries: impl Iterator<Item = (usize, usize)>) -> Pattern {
        let mut joined = vec![false; size * size];
        for (row, column) in entries {
            if row != column {
                joined[row * size + column] = true;
                joined[column * size + row] = true;
            }
        }
        let mut degree: Vec<usize> = (0..size).map(|node| joined[node * size..(node + 1) * size].iter().filter(|&&on| on).count()).collect();
        let mut done = vec![false; size];
        let mut order = Vec::with_capacity(size);
        let mut met = Vec::with_capacity(size);
        for _ in 0..size {
            let next = (0..size).filter(|&node| !done[node]).min_by_key(|&node| (degree[node], node)).expect("an unknown is left");
            let others: Vec<usize> = (0..size).filter(|&node| joined[next * size + node]).collect();
            for &a in &others {
                joined[a * size + next] = false;
                degree[a] -= 1;
                for &b in &others {
                    if a != b && !joined[a * size + b] {
                        joined[a * size + b] = true;
                        degree[a] += 1;
                    }
                }
            }
            done[next] = true;
            order.push(next);
            met.push(others);
        }
        let mut position = vec![0; size];
        for (place, &unknown) in order.iter().enumerate() {
            position[unknown] = place;
        }
        let neighbours = met
            .into_iter()
            .map(|others| {
                let mut places: Vec<usize> = others.into_iter().map(|unknown| position[unknown]).collect();
                places.sort();
                places
            })
            .collect();
        Pattern { size, position, neighbours }
    }

    pub fn size(&self) -> usize {
        self.size
    }

    /// Each unknown's place in the elimination order, in which `factor` takes its matrix.
    pub fn position(&self) -> &[usize] {
        &self.position
    }

    /// Factors a matrix of this pattern, n by n and row major with its rows and columns in the
    /// elimination order. A pivot that vanishes against its row fails, and the caller solves
    /// with pivoting instead.
    pub fn factor(&self, mut lu: Vec<Complex>) -> Option<Factored<'_>> {
        let n = self.size;
        for k in 0..n {
            let pivot = lu[k * n + k];
            let scale = self.neighbours[k].iter().fold(pivot.abs(), |most, &c| most.max(lu[k * n + c].abs()));
            if !(pivot.abs() > 1e-12 * scale) {
                return None;
            }
            for &row in &self.neighbours[k] {
                let factor = lu[row * n + k] / pivot;
                lu[row * n + k] = factor;
                if factor == Complex::ZERO {
                    continue;
                }
                for &column in &self.neighbours[k] {
                    let value = lu[k * n + column];
                    lu[row * n + column] -= factor * value;
                }
            }
        }
        Some(Factored { pattern: self, lu })
    }
}

impl Factored<'_> {
    /// Solves a x = b.
    pub fn solve(&self, b: &[Complex]) -> Vec<Complex> {
        let (n, pattern) = (self.pattern.size, self.pattern);
        let mut y = vec![Complex::ZERO; n];
        for (unknown, value) in b.iter().enumerate() {
            y[pattern.position[unknown]] = *value;
        }
        for k in 0..n {
            let value = y[k];
            for &row in &pattern.neighbours[k] {
                y[row] -= self.lu[row * n + k] * value;
            }
        }
        for k in (0..n).rev() {
            let mut sum = y[k];
            for &column in &pattern.neighbours[k] {
                sum -= self.lu[k * n + column] * y[column];
            }
            y[k] = sum / self.lu[k * n + k];
        }
        (0..n).map(|unknown| y[pattern.position[unknown]]).collect()
    }

    /// Solves the transposed system, a^T x = b.
    pub fn solve_transposed(&self, b: &[Complex]) -> Vec<Complex> {
        let (n, pattern) = (self.pattern.size, self.pattern);
        let mut y = vec![Complex::ZERO; n];
        for (unknown, value) in b.iter().enumerate() {
            y[pattern.position[unknown]] = *value;
        }
        for k in 0..n {
            y[k] = y[k] / self.lu[k * n + k];
            let value = y[k];
            for &column in &pattern.neighbours[k] {
                y[column] -= self.lu[k * n + column] * value;
            }
        }
        for k in (0..n).rev() {
            let mut sum = y[k];
            for &row in &pattern.neighbours[k] {
                sum -= self.lu[row * n + k] * y[row];
            }
            y[k] = sum;
        }
        (0..n).map(|unknown| y[pattern.position[unknown]]).collect()
    }
}
